orisrd output noise

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

vtone tone 0 0

.control
setplot const
let t_stop = t_check+0.1/fc
let t_max = 0.02/fc

* check that the filter is alive
tran $&t_max $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

* integrate the output noise
* The saves go first, because ngspice keeps no noise data while any node is saved.
delete all
noise v(out) vdrive dec 20 1 1meg
setplot noise2
let total = onoise_total
setplot const
let noise_uvrms = 1e6*noise2.total

if alive
  print noise_uvrms
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
