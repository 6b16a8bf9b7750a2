* State capacitor
.subckt state_cap vdd vss top range range_b vp1

* fixed part with its phase lead
* The 55.4 kOhm in series puts a zero near 0.92 MHz (high range) and 0.50 MHz (low range), whose phase lead
* cancels the excess phase of the loops' own poles at fc. The zero follows rppd and cmim, as fc does.
* The 94 kOhm of the one-dimensional runs over-compensated the quads and left the section Q at 0.78 to 0.92.
* Segments of 27 um rather than 26 um take the section Q back down by about 0.01 at every corner, because
* the V1 column no longer runs beside V2 on the spine and its 73 fF of coupling had been lowering Q.
xrz1 top lead1 vss rppd w=0.5u l=27u b=0
xrz2 lead1 lead2 vss rppd w=0.5u l=27u b=0
xrz3 lead2 lead3 vss rppd w=0.5u l=27u b=0
xrz4 lead3 plate vss rppd w=0.5u l=27u b=0
xcf plate vss cap_cmim w=44.7u l=44.7u  $ 3.0 pF, up from 2.90 pF because the quads took about 0.1 pF of wiring off the plate

* switched part, on in the low range
xcs idle vss cap_cmim w=40.5u l=40.5u  $ 2.46 pF, up from 39 um square to put back the idle node's lost wiring and centre f-3dB in the low range
xsn plate range_b idle vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsp plate range idle vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* keeper: a follower that holds the idle part at the state level in the high range
xkt tail range_b tsrc vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ tail switch
xkb tsrc vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u        $ tail, bias unit
xk1 kd plate tail tail sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u          $ pair, input down to vss for the low V3 node
xk2 idle idle tail tail sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk3 kd kd vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk4 idle kd vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xkz kd range_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u      $ holds kd at vss while the keeper is off, so kd never floats
.ends state_cap
