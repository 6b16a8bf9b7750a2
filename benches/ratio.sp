orisrd bandwidth ratio

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

vtone tone 0 0

.control
setplot const
let corner = vector(2)

* measure each range in turn, high first
foreach range 1 0
  alterparam range_hi=$range
  reset
  setplot const
  let fc = 25k + 75k*$range
  let t_stop = 2.6/fc
  let t_max = 0.02/fc

  * find f-3dB
  ac dec 100 1 10meg
  meas ac gain_low find vdb(out) at=1
  let level = gain_low-3
  meas ac corner_freq when vdb(out)=$&level fall=1
  set found = "$&corner_freq"
  setplot const
  let corner[$range] = $found

  * run the alive step
  tran $&t_max $&t_stop 0 $&t_max
  set step_plot$range = $curplot
end

* check that the filter is alive in each range
* This comes after the loop, because source replaces the deck that reset and alterparam reload.
setplot const
let t_step = 0.5/100k
let t_check = 2.5/100k
setplot $step_plot1
source $ROOT/benches/alive.ctl
setplot const
let alive_high = alive
let t_step = 0.5/25k
let t_check = 2.5/25k
setplot $step_plot0
source $ROOT/benches/alive.ctl

setplot const
if alive_high and alive
  let bw_ratio = corner[1]/corner[0]
  print bw_ratio
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
