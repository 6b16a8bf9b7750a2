orisrd range changes

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

* load in with the driver's pin capacitance
cdriver in 0 5p

.param range_hi=0 t_main=300u

* switch up, then down after in has moved, twice
.param range_from=0 range_to={vdd} t_range={t_main} range_rise=1u range_width=399u range_period=600u
.csparam t_main={t_main}

* keep the time steps short through the range edges
* At ngspice's default tolerance Newton's method failed at a range edge (300 us and 900 us at tt),
* and the kit's compiled models then gave NaN (design notes, Cause of the timestep failures).
.options trtol=1

* move in by 0.2 V while in the high range
vtone tone 0 dc 0 pwl(0 0 {t_main+100u} 0 {t_main+110u} 0.2 {t_main+700u} 0.2 {t_main+710u} 0)

.control
save in out xdut.xbias.nr alive_unit alive_k xdut.v1 xdut.v2 xdut.v3
setplot const
let t_stop = t_main+1210u
let t_max = 0.5u
let changes = vector(4)
let changes[0] = t_main
let changes[1] = t_main+400u
let changes[2] = t_main+600u
let changes[3] = t_main+1000u
let windows = vector(4)
let windows[0] = 100u
let windows[1] = 200u
let windows[2] = 100u
let windows[3] = 200u
let taus = vector(4)
let taus[0] = 1/(2*pi*100k)
let taus[1] = 1/(2*pi*25k)
let taus[2] = 1/(2*pi*100k)
let taus[3] = 1/(2*pi*25k)

tran 10n $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

if alive
  let difference = v(out)-v(in)
  let index = 0
  repeat 4
    let t_change = changes[index]
    let t_end = changes[index]+windows[index]
    echo "range change at $&t_change s"

    * find the largest move of each state
    foreach state xdut.v1 xdut.v2 xdut.v3
      meas tran level_before find v($state) at=$&t_change
      let move = abs(v($state)-level_before)
      meas tran move_max max move from=$&t_change to=$&t_end
      let state_step_mv = 1000*move_max
      print state_step_mv
    end

    * find when out - in last leaves 5 mV about its level before
    meas tran e_before find difference at=$&t_change
    let deviation = abs(difference-e_before)
    meas tran deviation_max max deviation from=$&t_change to=$&t_end
    meas tran deviation_end find deviation at=$&t_end
    let settle_tau = 0
    if deviation_max gt 0.005
      meas tran t_settled when deviation=0.005 cross=last from=$&t_change to=$&t_end
      let settle_tau = (t_settled-t_change)/taus[index]
    end
    if deviation_end lt 0.005
      print settle_tau
    else
      echo "out has not settled by the end of the window"
      echo "settle_tau = nan"
    end
    let index = index+1
  end
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
