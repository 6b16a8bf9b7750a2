orisrd excess phase of the integrators

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

.save xdut.v1 xdut.v2 xdut.v3
vtone tone 0 0

.control
setplot const
let t_stop = t_check+0.1/fc
let t_max = 0.02/fc

* read each state against the drive of its state equation at fc
* An ideal integrator lags its drive by exactly 90 degrees, so the excess phase is
* the lag beyond that, and the magnitude times fc is its unity-gain frequency.
ac lin 1 $&fc $&fc
let gain1 = v(xdut.v1)/(v(in)-v(xdut.v2))
let gain2 = v(xdut.v2)/(v(xdut.v1)-v(xdut.v2))
let gain3 = v(xdut.v3)/(v(xdut.v2)-v(out))
let lag1 = -90-180/pi*ph(gain1)
let lag2 = -90-180/pi*ph(gain2)
let lag3 = -90-180/pi*ph(gain3)
let unity1 = real(frequency)*mag(gain1)
let unity2 = real(frequency)*mag(gain2)
let unity3 = real(frequency)*mag(gain3)
setplot const
let excess_v1_deg = ac1.lag1
let excess_v2_deg = ac1.lag2
let excess_v3_deg = ac1.lag3
let unity_v1_hz = ac1.unity1
let unity_v2_hz = ac1.unity2
let unity_v3_hz = ac1.unity3

* check that the filter is alive
tran $&t_max $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

if alive
  print excess_v1_deg
  print excess_v2_deg
  print excess_v3_deg
  print unity_v1_hz
  print unity_v2_hz
  print unity_v3_hz
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
