orisrd start-up from a slow supply ramp

.param t_start=10u t_ramp=10m t_alive={t_start+t_ramp+250u}

.include ../netlist/orisrd.spice
.include scaffold.inc

* load in with the driver's pin capacitance
cdriver in 0 5p

* ramp the supply over 10 ms with en tied to it
.param vdd_from=0 t_power={t_start} power_rise={t_ramp}
.param t_step={t_alive} t_check={t_alive+2/fc}
.csparam t_ready={t_start+t_ramp*min(3.0/vdd, 1)}
.csparam t_alive={t_alive}
.csparam t_step={t_step}
.csparam t_check={t_check}

* take in from 0 V as the supply starts, so that the operating point is solved with every node at
* ground; with in already at 1.3 V and no supply, Newton's method failed and ngspice fell back on a
* transient for it
vtone tone 0 pwl(0 {-vin} {t_start} {-vin} {t_start+1u} 0)

* keep the tolerances of the earlier configuration
* With chgtol 1e-15, or with ngspice's default trtol, Newton's method failed in this 10 ms ramp while
* the path starts at a low supply (design notes, Cause of the timestep failures and Power-up overshoot
* of the path). The ramp's runs are few, so the tighter tolerances cost little.
.options chgtol=1e-16 trtol=1

.control
save in out xdut.xbias.nr alive_unit alive_k
setplot const
let t_stop = t_check+0.1/fc
* cap the time step at 2.5 us in both ranges
* With 10 us in the low range (0.25/fc) Newton's method failed once near the supply detector's trip.
let t_max = 2.5u

tran 10n $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

* find when out last leaves the band
* The time counts from the supply passing 3.0 V, and is 0 where out settled before that.
let distance = abs(v(out)-v(in))
meas tran distance_end find distance at=$&t_alive

if alive
  if distance_end lt 0.015
    meas tran t_settled when distance=0.015 cross=last from=0 to=$&t_alive
    let start_us = 1e6*(t_settled-t_ready)
    if start_us lt 0
      let start_us = 0
    end
    print start_us
  else
    echo "out is still outside the band at the end of the window"
    echo "start_us = nan"
  end
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
