orisrd harmonic distortion

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

.param t_main={7.5/fc}
.csparam t_main={t_main}

* add 100 mVpp at 10 kHz after the alive step
vtone tone 0 dc 0 sin(0 0.05 10k {t_main})

.control
setplot const
let t_stop = t_main+300u
let t_max = 0.2u
set fourgridsize=1000

tran $&t_max $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

* take the distortion over the last period
fourier 10k v(out)
let thd_dbc = 20*log10(thd11/100)

if alive
  print thd_dbc
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
