orisrd start-up

.param supply_ramp=0
.param t_start=10u t_alive={t_start+250u}

.include ../netlist/orisrd.spice
.include scaffold.inc

* load in with the driver's pin capacitance
cdriver in 0 5p

* raise en, or ramp the supply with en tied to it
.param vdd_from={vdd*(1-supply_ramp)} t_power={t_start} power_rise=1u
.param en_from=0 t_en={t_start} en_rise=1u
.param t_step={t_alive} t_check={t_alive+2/fc}
.csparam t_start={t_start}
.csparam t_alive={t_alive}
.csparam t_step={t_step}
.csparam t_check={t_check}

* take in from 0 V with a ramping supply, so that the operating point is solved with every node at
* ground; with in already at 1.3 V and no supply, Newton's method failed and ngspice fell back on a
* transient for it
vtone tone 0 pwl(0 {-vin*supply_ramp} {t_start} {-vin*supply_ramp} {t_start+power_rise} 0)

.control
setplot const
let t_stop = t_check+0.1/fc
let t_max = 0.05/fc

tran 10n $&t_stop 0 $&t_max
wrdata startup_wave.txt v(out) v(in)
source $ROOT/benches/alive.ctl

* find when out last leaves the band
let distance = abs(v(out)-v(in))
meas tran distance_end find distance at=$&t_alive

* find how far out rises above in on the way
meas tran out_peak max v(out) from=$&t_start to=$&t_alive
meas tran in_settled find v(in) at=$&t_alive

if alive
  if distance_end lt 0.015
    meas tran t_settled when distance=0.015 cross=last from=0 to=$&t_alive
    let start_us = 1e6*(t_settled-t_start)
    print start_us
    let out_rise_mv = 1000*(out_peak-in_settled)
    print out_rise_mv
  else
    echo "out is still outside the band at the end of the window"
    echo "start_us = nan"
  end
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
