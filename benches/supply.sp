orisrd supply current

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

.param t_main={7.5/fc}
.csparam t_main={t_main}

vtone tone 0 0

.control
save vsup#branch
setplot const
let t_stop = t_main+2/fc
let t_max = 0.02/fc

tran $&t_max $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

* average the settled supply current
meas tran supply avg i(vsup) from=$&t_main to=$&t_stop
let idd_ua = -1e6*supply

if alive
  print idd_ua
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
