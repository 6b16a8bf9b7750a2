orisrd local loops

.param servo_step={range_hi ? 40n : 20n}
.param t_mirror=40u
.param t_fast=150u t_fast_end={t_fast+(range_hi ? 120u : 150u)}
.param t_slow={range_hi ? 350u : 400u} t_slow_end={t_slow+110/fc}
.param t_alive={t_slow_end}

.include ../netlist/orisrd.spice
.include scaffold.inc

* load in with the driver's pin capacitance
cdriver in 0 5p

* power the filter up from zero with en tied high
* The run uses uic, so it needs no operating point of the whole filter.
.param vdd_from=0 t_power=0 power_rise=1u
.param t_step={t_alive} t_check={t_alive+2/fc}
.csparam t_mirror={t_mirror}
.csparam t_fast={t_fast}
.csparam t_fast_end={t_fast_end}
.csparam t_slow={t_slow}
.csparam t_slow_end={t_slow_end}
.csparam t_alive={t_alive}
.csparam t_step={t_step}
.csparam t_check={t_check}

vtone tone 0 0

* run an unstepped copy of the filter beside it
* The servo's step response is read as the difference of the two outputs. At ss_cold in the low
* range the filter's own power-up is still settling when the fast-mode step comes, and at ff_hot the
* end of the fast mode falls inside the window; both are common to the two copies.
xref vdd 0 in outref range en orisrd
xloadref outref 0 cap_cmim w=36.5u l=36.5u

* step the offset as a current into V1, once in the servo's fast mode and once in its slow mode
iservo 0 xdut.v1 pwl(0 0 {t_fast} 0 {t_fast+1u} {servo_step} {t_slow} {servo_step} {t_slow+1u} {2*servo_step})

* bias the mirrors from the bench
venb en_b 0 0
iref vdd iref 0.57u
xlsb vdd 0 en en_b iref vn1 vn2 vp1 vp2 vlim ls_bias

* step the NMOS mirror into a state level
imirn vdd mirn pwl(0 2.5u {t_mirror} 2.5u {t_mirror+100n} 3.0u)
xmirn vdd 0 mirn casn outn vn1 vn2 vp1 en_b ls_mirror_n
voutn outn 0 1.3

* step the PMOS mirror into a cell gate
imirp mirp 0 pwl(0 1.0u {t_mirror} 1.0u {t_mirror+100n} 1.2u)
xmirp vdd 0 mirp outp vdd vdd vp1 vp2 vn1 vn2 vlim en ls_mirror_p
voutp outp 0 {vdd-1.2}

* step the Ix input of a square-root cell, whose MA-MB follower loop is local
icellx vdd cellg pwl(0 0.6u {t_mirror} 0.6u {t_mirror+100n} 0.72u)
icell0 cellda 0 0.4u
xcell vdd 0 cellg cellda cellx celly vdd celly2 vdd en sqrt_cell
vcellx cellx 0 0.6
vcelly celly 0 0.6
vcelly2 celly2 0 1.3

.control
save in out outref xdut.xbias.nr alive_unit alive_k voutn#branch voutp#branch vcelly2#branch
setplot const
let t_mirror_end = t_mirror+8u
let t_stop = t_check+0.1/fc
let t_max = 0.1/fc

tran 10n $&t_stop 0 $&t_max uic
source $ROOT/benches/alive.ctl

* measure the NMOS mirror
let sink = -i(voutn)
meas tran n_before find sink at=$&t_mirror
meas tran n_peak max sink from=$&t_mirror to=$&t_mirror_end
meas tran n_after find sink at=$&t_mirror_end
let alive_mirror_n_ratio = n_before/2.5u
print alive_mirror_n_ratio
let overshoot_n = 100*(n_peak-n_after)/(n_after-n_before)

* measure the PMOS mirror
let source = i(voutp)
meas tran p_before find source at=$&t_mirror
meas tran p_peak max source from=$&t_mirror to=$&t_mirror_end
meas tran p_after find source at=$&t_mirror_end
let alive_mirror_p_ratio = p_before/1.0u
print alive_mirror_p_ratio
let overshoot_p = 100*(p_peak-p_after)/(p_after-p_before)

* measure the square-root cell's loop on its 2 Iy output
let cell_out = i(vcelly2)
meas tran c_before find cell_out at=$&t_mirror
meas tran c_peak max cell_out from=$&t_mirror to=$&t_mirror_end
meas tran c_after find cell_out at=$&t_mirror_end
let overshoot_c = 100*(c_peak-c_after)/(c_after-c_before)

* measure the servo in each mode
* The step lifts out above the copy's output by the step over gm, and the servo pulls it back.
* Overshoot is the swing below the level at the end of the window, as a share of the peak above that level.
let difference = v(out)-v(outref)
let starts = vector(2)
let starts[0] = t_fast
let starts[1] = t_slow
let ends = vector(2)
let ends[0] = t_fast_end
let ends[1] = t_slow_end
let overshoot_servo = vector(2)
let servo_seen = 1
let index = 0
repeat 2
  let t_begin = starts[index]
  let t_end = ends[index]
  let e_before = 1
  let e_end = 1
  let e_peak = -1
  let e_low = 1
  meas tran e_before find difference at=$&t_begin
  meas tran e_end find difference at=$&t_end
  meas tran e_peak max difference from=$&t_begin to=$&t_end
  let e_near = e_before+0.98*(e_peak-e_before)
  meas tran t_peak when difference=$&e_near rise=1 from=$&t_begin to=$&t_end
  meas tran e_low min difference from=$&t_peak to=$&t_end
  * the window's own end bounds the minimum, which the sampled min can miss by interpolation
  if e_low gt e_end
    let e_low = e_end
  end
  if e_peak-e_before lt 5m or e_end ge e_peak or e_low gt e_peak
    let servo_seen = 0
  end
  let overshoot_servo[index] = 100*(e_end-e_low)/(e_peak-e_end)
  let index = index+1
end

let loops_alive = alive and servo_seen and alive_mirror_n_ratio gt 0.5 and alive_mirror_n_ratio lt 1.5 and alive_mirror_p_ratio gt 0.5 and alive_mirror_p_ratio lt 1.5
if loops_alive
  echo "loop ls_mirror_n"
  let overshoot_pct = overshoot_n
  print overshoot_pct
  echo "loop ls_mirror_p"
  let overshoot_pct = overshoot_p
  print overshoot_pct
  echo "loop sqrt_cell"
  let overshoot_pct = overshoot_c
  print overshoot_pct
  echo "loop dc_servo, fast mode"
  let overshoot_pct = overshoot_servo[0]
  print overshoot_pct
  echo "loop dc_servo, slow mode"
  let overshoot_pct = overshoot_servo[1]
  print overshoot_pct
else
  echo "orisrd or a mirror is not alive, so no figure is printed"
end
.endc

.end
