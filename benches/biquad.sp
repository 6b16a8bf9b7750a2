srd_biquad AC response with its bias blocks and its next stage's load

.param range_hi=1 vdd=3.3 vin=1.3
.param fc={range_hi ? 100k : 25k}
.param bias_squares=2917
.csparam fc={fc}
.csparam r_bias={rsh_rppd*bias_squares}

.include ../cells/ctl.spice
.include ../cells/cgm_bias.spice
.include ../cells/i0_mirror.spice
.include ../cells/ls_bias.spice
.include ../cells/sq_input.spice
.include ../cells/ls_mirror_p.spice
.include ../cells/ls_mirror_n.spice
.include ../netlist/srd_biquad.spice
.include nodeset_biquad.inc

* section, bias and load under the names that orisrd gives them, so that the nodesets apply
.subckt biquad_bench vdd vss in range en
xctl vdd vss range en range_b en_b ctl
xbias vdd vss en en_b ib_i0 ib_ls bgood cgm_bias
xi0 vdd vss ib_i0 en en_b range range_b i0u i0v1 i0v2 i0vo isrv4 isrv2 i0_mirror
xls vdd vss en en_b ib_ls vn1 vn2 vp1 vp2 vlim ls_bias
xbq vdd vss in v1 v2 en en_b range range_b vn1 vn2 vp1 vp2 vlim i0u i0v1 i0v2 n3 v3 srd_biquad

* next stage: a converter with its mirror on v2, and the V3 node's sink on x2 and y2
xco vss v2 do en sq_input
xpo vdd vss do vdd vdd vdd vp1 vp2 vn1 vn2 vlim en ls_mirror_p
xn3 vdd vss n3 v3 v3 vn1 vn2 vp1 en_b ls_mirror_n

* hold V3 one gate-source drop below the input, where the first-order section keeps it
vv3 v3 vss {vin-0.7}

* the remaining I0 sinks feed the first-order section and the servo
vi0vo i0vo vdd 0
vsrv4 isrv4 vdd 0
vsrv2 isrv2 vdd 0
.ends biquad_bench

* power and control the section
vsup vdd 0 {vdd}
vrange range 0 {range_hi*vdd}
ven en 0 {vdd}

* drive in through 10 kOhm
vdrive drive 0 dc {vin} ac 1
rdrive drive in 10k

xdut vdd 0 in range en biquad_bench

* replicate the unit device
ib1 0 nb1 0.3u
ib2 0 nb2 1.2u
xb1 nb1 nb1 0 0 sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xb2 nb2 nb2 0 0 sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

.options method=gear reltol=1e-4

.control
save in xdut.v2 nb1 nb2 xdut.xbias.nr xdut.v1
setplot const
let f_low = 0.01*fc

* check the bias current and the states' levels
op
let beta = 2*(sqrt(1.2u)-sqrt(0.3u))^2/(v(nb2)-v(nb1))^2
let iref_ratio = 2*beta*r_bias*v(xdut.xbias.nr)
let state_error = abs(v(xdut.v2)-v(in))+abs(v(xdut.v1)-v(in))
setplot const
let alive_iref_ratio = op1.iref_ratio
let alive_state_error = op1.state_error
print alive_iref_ratio
print alive_state_error

* find f0 where the phase of v2 passes -90 degrees, and Q from the gain there
ac dec 200 100 10meg
let phase_deg = 180/pi*cph(v(xdut.v2)/v(in))
let gain_db = vdb(xdut.v2)-vdb(in)
meas ac gain_low find gain_db at=$&f_low
meas ac corner_freq when phase_deg=-90 cross=1
meas ac gain_corner find gain_db at=corner_freq
setplot const
let f0_hz = ac1.corner_freq
let q = 10^((ac1.gain_corner-ac1.gain_low)/20)
let dc_gain_db = ac1.gain_low

if alive_iref_ratio gt 0.5 and alive_iref_ratio lt 1.5 and alive_state_error lt 0.3
  print f0_hz
  print q
  print dc_gain_db
else
  echo "srd_biquad is not alive, so no figure is printed"
end
.endc

.end
