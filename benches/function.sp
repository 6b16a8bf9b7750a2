orisrd passband and stopband

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

.param t_main={4/fc}
.csparam t_main={t_main}

* add tones at 0.1 fc and 10 fc after the alive step
vpass tone stop dc 0 sin(0 0.025 {0.1*fc} {t_main})
vstop stop 0 dc 0 sin(0 0.025 {10*fc} {t_main})

.control
save drive
setplot const
let t_stop = t_main+16/fc
let t_max = 0.004/fc
let f_pass = 0.1*fc
set nfreqs=101
set fourgridsize=20000

tran $&t_max $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

* compare the tones over the last period
fourier $&f_pass v(out) v(drive)
let gain_pass = 20*log10(fourier11[1][1]/fourier12[1][1])
let gain_stop = 20*log10(fourier11[1][100]/fourier12[1][100])
print gain_pass
print gain_stop
let selectivity_db = gain_pass-gain_stop

if alive
  print selectivity_db
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
