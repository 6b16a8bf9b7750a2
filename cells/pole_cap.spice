* State capacitor without lead
.subckt pole_cap vdd vss top range range_b vp1

* fixed part, 2.90 pF, so that the node holds 3 pF with its parasitics
* No lead resistor here, unlike state_cap: the first-order section forms no Q, so its own
* excess phase needs no lead, and a lead would leave V3 resistive above its zero.
xcf top vss cap_cmim w=44u l=44u

* switched part, on in the low range
xcs idle vss cap_cmim w=40.65u l=40.65u  $ 2.48 pF
xsn top range_b idle vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsp top range idle vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* keeper: a follower that holds the idle part at the state level in the high range
xkt tail range_b tsrc vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ tail switch
xkb tsrc vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u        $ tail, bias unit
xk1 kd top tail tail sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u            $ pair, input down to vss for the low V3 node
xk2 idle idle tail tail sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk3 kd kd vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk4 idle kd vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xkz kd range_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u      $ holds kd at vss while the keeper is off, so kd never floats
.ends pole_cap
