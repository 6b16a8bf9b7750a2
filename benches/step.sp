orisrd step response

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

.param t_main={7.5/fc}
.csparam t_main={t_main}

* step in 50 mV up and back after the alive step
vtone tone 0 dc 0 pwl(0 0 {t_main} 0 {t_main+100n} 0.05 {t_main+10/fc} 0.05 {t_main+10/fc+100n} 0)

.control
setplot const
let t_base = t_main-1/fc
let t_down = t_main+10/fc
let t_stop = t_main+20/fc
let t_max = 0.02/fc

tran $&t_max $&t_stop 0 $&t_max
wrdata step_wave.txt v(out) v(in)
source $ROOT/benches/alive.ctl

* measure the overshoot
* The final level is taken from in, because the servo makes the DC gain 1 and lifts out only slowly.
meas tran out_low avg v(out) from=$&t_base to=$&t_main
meas tran in_low avg v(in) from=$&t_base to=$&t_main
meas tran in_high find v(in) at=$&t_down
meas tran out_peak max v(out) from=$&t_main to=$&t_down
meas tran out_dip min v(out) from=$&t_down to=$&t_stop
let rise = in_high-in_low
let overshoot_up = 100*(out_peak-out_low-rise)/rise
let overshoot_down = 100*(out_low-out_dip)/rise

if alive
  let overshoot_pct = overshoot_up
  print overshoot_pct
  let overshoot_pct = overshoot_down
  print overshoot_pct
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
