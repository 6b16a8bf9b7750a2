orisrd DC offset

.param inject=0
.param t_en_main=20u t_window=100u
.param t_read={range_hi ? 600u : 650u}

.include ../netlist/orisrd.spice
.include scaffold.inc

* load in with the driver's pin capacitance
cdriver in 0 5p

* power up with en low, then raise en
* The operating point is solved with the supply and the input at zero, where every node of the filter
* sits at ground, so Newton's method needs no seed and the integrator starts empty. The input rises
* with the supply (vtone below), since with in at 1.3 V and no supply 14 of 180 seeded operating
* points went to ngspice's transient fallback.
.param vdd_from=0 t_power=0 power_rise=1u
.param en_from=0 t_en={t_en_main} en_rise=1u
.param t_step={t_en_main+t_read+t_window} t_check={t_en_main+t_read+t_window+2/fc}
.csparam t_en={t_en_main}
.csparam t_read={t_read}
.csparam t_step={t_step}
.csparam t_check={t_check}

* take in from 0 V to vin together with the supply, then hold it
vtone tone 0 pwl(0 {-vin} {power_rise} 0)

* add a path offset of inject volts as a current into V1, for checks of the servo's range
.param gm_typical={range_hi ? 1.88u : 0.94u}
iinject 0 xdut.v1 {inject*gm_typical}

.control
setplot const
let t_start = t_en+t_read
let t_stop = t_check+0.1/fc
let t_max = 0.05/fc

tran 10n $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

* average out - in once the servo has settled
let difference = v(out)-v(in)
meas tran difference_mean avg difference from=$&t_start to=$&t_step

* find when out last leaves 15 mV about in
let distance = abs(difference)
meas tran distance_max max distance from=$&t_start to=$&t_step

if alive
  let offset_mv = 1000*difference_mean
  let transfer_mv = offset_mv
  print offset_mv
  print transfer_mv
  if distance_max lt 0.015
    meas tran t_settled when distance=0.015 cross=last from=$&t_en to=$&t_start
    let start_us = 1e6*(t_settled-t_en)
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
