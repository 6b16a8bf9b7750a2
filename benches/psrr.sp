orisrd supply rejection

.include ../netlist/orisrd.spice
.include nodeset.inc
.include scaffold.inc

vtone tone 0 0

.control
setplot const
let t_stop = t_check+0.1/fc
let t_max = 0.02/fc

* move the small signal from in to the supply
* The drive keeps its dc level and 10 kOhm, so in is held while vdd carries 1 V of ac.
alter @vdrive[acmag] = 0
alter @vsup[acmag] = 1

* measure out against the supply
ac dec 20 100 10meg
let rejection = -vdb(out)
meas ac psrr_1k find rejection at=1k
meas ac psrr_10k find rejection at=10k
meas ac psrr_100k find rejection at=100k
meas ac psrr_1m find rejection at=1meg
meas ac psrr_min min rejection from=1k to=4meg
setplot const
let psrr_1k_db = ac1.psrr_1k
let psrr_10k_db = ac1.psrr_10k
let psrr_100k_db = ac1.psrr_100k
let psrr_1m_db = ac1.psrr_1m
let psrr_min_db = ac1.psrr_min

* check that the filter is alive
tran $&t_max $&t_stop 0 $&t_max
source $ROOT/benches/alive.ctl

if alive
  print psrr_1k_db
  print psrr_10k_db
  print psrr_100k_db
  print psrr_1m_db
  print psrr_min_db
else
  echo "orisrd is not alive, so no figure is printed"
end
.endc

.end
