orisrd ripple on the supply or on the input

* Starts from the operating point and runs the alive step. The tone of ripple_vpp starts once out
* has settled from the step's return, on vdd (ripple_vdd=1) or on the drive of in (ripple_vdd=0).
* t_run is five of the servo's slow time constants (200 us and 860 us), so the move must change by
* less than 0.2 mV over its last fifth.

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

.param ripple_vdd=1 ripple_f=1meg ripple_vpp=0.1
.param t_ripple={range_hi ? 100u : 400u}
.param t_run={range_hi ? 1m : 4.3m}
.param t_window=10u
.param ripple_in={ripple_vdd ? 0 : ripple_vpp/2}
.csparam ripple_vdd={ripple_vdd}
.csparam ripple_f={ripple_f}
.csparam ripple_vpp={ripple_vpp}
.csparam t_ripple={t_ripple}
.csparam t_run={t_run}
.csparam t_window={t_window}
.csparam supply={vdd}

cdriver in 0 5p
vtone tone 0 sin(0 {ripple_in} {ripple_f} {t_ripple})

.save xdut.xservo.hold xdut.vok vdd

.control
setplot const
let t_end = t_ripple+t_run
let t_max = 1/(12*ripple_f)
let t_before = t_ripple-t_window
let t_prior = t_end-t_run/5
let t_prior_from = t_prior-t_window
let t_last = t_end-t_window

* move the ripple onto the supply
if ripple_vdd
  let ripple_amplitude = ripple_vpp/2
  alter @vsup[sin] = [ $&supply $&ripple_amplitude $&ripple_f $&t_ripple ]
end

tran $&t_max $&t_end 0 $&t_max

* take the mean of out - in before the tone, at four fifths of the run and at its end
let error = v(out)-v(in)
meas tran before avg error from=$&t_before to=$&t_ripple
meas tran prior avg error from=$&t_prior_from to=$&t_prior
meas tran final avg error from=$&t_last to=$&t_end
meas tran out_pp pp v(out) from=$&t_last to=$&t_end
meas tran in_pp pp v(in) from=$&t_last to=$&t_end
meas tran vdd_low min v(vdd) from=$&t_ripple to=$&t_end
meas tran hold_high max v(xdut.xservo.hold) from=$&t_ripple to=$&t_end
meas tran ok_low min v(xdut.vok) from=$&t_ripple to=$&t_end
let move_mv = 1000*(final-before)
let prior_move_mv = 1000*(prior-before)
let out_ripple_mvpp = 1000*out_pp
let in_ripple_mvpp = 1000*in_pp
let supply_min_v = vdd_low
let hold_rearmed = hold_high gt supply/2
let ok_dropped = ok_low lt supply/2
let settled = abs(move_mv-prior_move_mv) lt 0.2

source $ROOT/benches/alive.ctl

if alive
  print move_mv
  print prior_move_mv
  print settled
  print out_ripple_mvpp
  print in_ripple_mvpp
  print supply_min_v
  print hold_rearmed
  print ok_dropped
  if settled eq 0
    echo "the move has not settled: it changed by more than 0.2 mV over the last fifth of the run"
  end
  if hold_rearmed
    echo "a ripple trough re-armed the servo's hold and cleared its correction"
  end
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
