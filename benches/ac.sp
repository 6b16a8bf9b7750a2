orisrd AC response

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

vtone tone 0 0

.control
setplot const
let f_pass = 0.1*fc
let f_stop = 0.999*10*fc
let t_stop = t_check+0.1/fc
let t_max = 0.02/fc

* measure the response
ac dec 100 1 10meg
meas ac gain_low find vdb(out) at=1
let level = gain_low-3
meas ac corner_freq when vdb(out)=$&level fall=1
meas ac gain_pass find vdb(out) at=$&f_pass
* start the stopband a hair below 10 fc, because meas leaves out a point that falls on from= by rounding
meas ac gain_stop max vdb(out) from=$&f_stop to=10meg

* keep the response for the plots
wrdata ac_response.txt vdb(out)
setplot const
let f3db_hz = ac1.corner_freq
let gain_db = ac1.gain_low
let passband_db = ac1.gain_pass
let stopband_db = ac1.gain_stop-ac1.gain_low

* check that the filter is alive
tran $&t_max $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

if alive
  print f3db_hz
  print gain_db
  print passband_db
  print stopband_db
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
