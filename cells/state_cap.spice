* State capacitor
.subckt state_cap vdd vss top range range_b vp1

* fixed part, 2.90 pF, so that the node holds 3 pF with its parasitics
* The 94 kOhm in series puts a zero near 580 kHz (high range) and 290 kHz (low range) whose
* phase lead cancels the excess phase of the loops' own poles. The zero follows rppd and cmim, as fc does.
xrz1 top lead1 vss rppd w=0.5u l=45u b=0
xrz2 lead1 lead2 vss rppd w=0.5u l=45u b=0
xrz3 lead2 lead3 vss rppd w=0.5u l=45u b=0
xrz4 lead3 plate vss rppd w=0.5u l=45u b=0
xcf plate vss cap_cmim w=44u l=44u

* switched part, on in the low range, trimmed so that the bandwidth ratio sits near 4.0
xcs idle vss cap_cmim w=39u l=39u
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
