orisrd power-down current

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

.param t_main={7.5/fc} t_off={t_main+10u}
.param en_to=0 t_en={t_main}
.csparam t_main={t_main}
.csparam t_off={t_off}

vtone tone 0 0

.control
save vsup#branch
setplot const
let t_window = t_off+100u
let t_stop = t_off+200u
let t_max = 0.05/fc

tran 10n $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

* measure after en has fallen
meas tran supply avg i(vsup) from=$&t_window to=$&t_stop
meas tran out_off avg v(out) from=$&t_window to=$&t_stop
let idd_na = -1e9*supply
let out_off_mv = 1000*out_off

if alive
  print idd_na
  print out_off_mv
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
