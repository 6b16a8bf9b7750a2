orisrd servo handover

.param t_en_main=20u t_late=3.6m t_late_window=400u t_fast_window=20u t_after=50u

.include ../netlist/orisrd.spice
.include scaffold.inc

* load in with the driver's pin capacitance
cdriver in 0 5p

* power up with en low, then raise en
.param vdd_from=0 t_power=0 power_rise=1u
.param en_from=0 t_en={t_en_main} en_rise=1u
.param t_step={t_en_main+t_late+t_late_window} t_check={t_en_main+t_late+t_late_window+2/fc}
.csparam t_en={t_en_main}
.csparam supply={vdd}
.csparam t_late={t_late}
.csparam t_late_window={t_late_window}
.csparam t_fast_window={t_fast_window}
.csparam t_after={t_after}
.csparam t_step={t_step}
.csparam t_check={t_check}

* take in from 0 V to vin together with the supply, then hold it, as the offset bench does, since with
* in at 1.3 V and no supply the operating point went to ngspice's transient fallback
vtone tone 0 pwl(0 {-vin} {power_rise} 0)

.save xdut.release xdut.xservo.frzs_b @n.xdut.xservo.xmtf2.nsg13_hv_pmos[ids] @n.xdut.xservo.xmtt2.nsg13_hv_pmos[ids]

.control
setplot const
let t_late_start = t_en+t_late
let t_late_end = t_late_start+t_late_window
let t_stop = t_check+0.1/fc
let t_max = 0.05/fc

tran 10n $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

* time the release and the end of the freeze
let half = 0.5*supply
let release_level = v(xdut.release)-half
let run_level = v(xdut.xservo.frzs_b)-half
meas tran t_release when release_level=0 rise=1 from=$&t_en
meas tran t_run when run_level=0 rise=last from=$&t_en

* end the fade where the fast tail falls to 1 % of the slow tail; the 1 fA keeps the ratio finite at the
* start, where every node sits at ground and the slow tail carries no current
let fast_share = abs(@n.xdut.xservo.xmtf2.nsg13_hv_pmos[ids])/(abs(@n.xdut.xservo.xmtt2.nsg13_hv_pmos[ids])+1e-15)-0.01
meas tran t_fade when fast_share=0 fall=last from=$&t_en to=$&t_late_start

* average out - in before the fade ends and late
let difference = v(out)-v(in)
let t_fast_start = t_fade-t_fast_window
meas tran fast_mean avg difference from=$&t_fast_start to=$&t_fade
let t_after_start = t_fade+t_after
let t_after_end = t_after_start+t_fast_window
meas tran after_mean avg difference from=$&t_after_start to=$&t_after_end
meas tran late_mean avg difference from=$&t_late_start to=$&t_late_end

if alive
  let release_us = 1e6*(t_release-t_en)
  let run_us = 1e6*(t_run-t_en)
  let fade_end_us = 1e6*(t_fade-t_en)
  let fast_mv = 1000*fast_mean
  let after_mv = 1000*after_mean
  let late_mv = 1000*late_mean
  let handover_mv = fast_mv-late_mv
  print release_us
  print run_us
  print fade_end_us
  print fast_mv
  print after_mv
  print late_mv
  print handover_mv
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
