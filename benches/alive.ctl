* orisrd alive check
.control
set alive_plot = $curplot

* read the bias core and its replicas
meas tran alive_nr find v(xdut.xbias.nr) at=$&t_step
meas tran alive_unit_gate find v(alive_unit) at=$&t_step
meas tran alive_k_gate find v(alive_k) at=$&t_step

* compare Ib with the current that closes the core's loop
* Ib R equals VGS(unit) - VGS(K) only where the loop is closed. Near there the
* difference grows as sqrt(Ib), so (Ib R / difference)^2 is Ib over the closing
* current, and a current off by a factor of 2 reads beyond 0.5 or 2.
let alive_difference = alive_unit_gate-alive_k_gate+alive_nr
let alive_ratio_now = 0
if alive_difference gt 1m
  let alive_ratio_now = (alive_nr/alive_difference)^2
end

* check that out follows the 20 mV step of in
meas tran alive_out_before find v(out) at=$&t_step
meas tran alive_out_after find v(out) at=$&t_check
meas tran alive_in_before find v(in) at=$&t_step
meas tran alive_in_after find v(in) at=$&t_check
let alive_step_now = (alive_out_after-alive_out_before)/(alive_in_after-alive_in_before)

* keep the verdict in the const plot
set alive_found = "$&alive_ratio_now"
set alive_step_found = "$&alive_step_now"
setplot const
let alive_iref_ratio = $alive_found
let alive_step_ratio = $alive_step_found
print alive_iref_ratio
print alive_step_ratio
let alive = alive_iref_ratio gt 0.5 and alive_iref_ratio lt 1.5 and alive_step_ratio gt 0.5 and alive_step_ratio lt 1.5

* drop the empty circuit that source loaded
remcirc
setplot $alive_plot
.endc
