orisrd mean error with a pulsed input

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

* load in with the driver's pin capacitance
cdriver in 0 5p

.param range_hi=0 vin=1.2 t_main={4/fc}

.csparam t_main={t_main}

* pulse in at 250 kHz after the alive step
* The train sits at 1.5 V for 20 % of each period, edges included, so its mean is 1.26 V.
vtone tone 0 dc 0 pulse(0 0.3 {t_main} 100n 100n 700n 4u)

.control
save in out xdut.xbias.nr alive_unit alive_k
setplot const
let t_window = t_main+0.4m
let t_stop = t_main+0.6m
let t_max = 0.4u

tran 10n $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

* average over the last 50 periods
* The servo is still taking out the start of the train then, so the error read here is larger than
* the settled one (-5.3 mV against -3.2 mV at 0.8 ms to 1.2 ms at tt).
meas tran out_mean avg v(out) from=$&t_window to=$&t_stop
meas tran in_mean avg v(in) from=$&t_window to=$&t_stop
print in_mean
let mean_error_mv = 1000*(out_mean-in_mean)
if alive
  print mean_error_mv
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
