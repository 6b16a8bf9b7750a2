orisrd overload recovery

.param t_main={7.5/fc}

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

* load in with the driver's pin capacitance
cdriver in 0 5p

.csparam t_main={t_main}

* hold in at vss for 1 ms and, after 300 us, at vdd for 1 ms
vtone tone 0 dc 0 pwl(0 0 {t_main} 0 {t_main+1u} {-vin} {t_main+1m} {-vin} {t_main+1m+1u} 0
+ {t_main+1.3m} 0 {t_main+1.3m+1u} {vdd-vin} {t_main+2.3m} {vdd-vin} {t_main+2.3m+1u} 0)

* keep the time steps short through the overload edges
* At ngspice's default tolerance one run at ss_cold in the low range stopped with a timestep failure at
* node in (design notes, Cause of the timestep failures), as the range-change deck did.
.options trtol=1

.control
save in out xdut.xbias.nr alive_unit alive_k
setplot const
let t_stop = t_main+2.6m
let t_max = 0.25/fc
let returns = vector(2)
let returns[0] = t_main+1m+1u
let returns[1] = t_main+2.3m+1u

tran 10n $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

if alive
  let distance = abs(v(out)-v(in))
  let index = 0
  repeat 2
    let t_return = returns[index]
    let t_end = returns[index]+290u

    * find when out last leaves the band
    meas tran distance_end find distance at=$&t_end
    if distance_end lt 0.015
      meas tran t_settled when distance=0.015 cross=last from=$&t_return to=$&t_end
      let recover_us = 1e6*(t_settled-t_return)
      print recover_us
    else
      echo "out is still outside the band 290 us after the input returned"
      echo "recover_us = nan"
    end
    let index = index+1
  end
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
