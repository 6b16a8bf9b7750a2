* Supply level detector
.subckt vdd_detect vdd vss ib ok

* divide vdd by three while the bias is up
* Each PMOS sits in its own well, tied to its source, so the three carry one current at one VSG
* and drop exactly vdd/3 each whatever their VT.
xmd1 tap2 tap2 vdd vdd sg13_hv_pmos w=0.3u l=50u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ long, 5 nA to 20 nA at the trip
xmd2 tap1 tap1 tap2 tap2 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as xmd1
xmd3 foot foot tap1 tap1 sg13_hv_pmos w=0.3u l=50u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as xmd1
xmdf foot ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ wide and short, drops under 1 mV at the unit's gate level

* copy Ib/4
xmcn mirror ib vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ i0_mirror unit, Ib/4 in both ranges
xmcp mirror mirror vdd vdd sg13_hv_pmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ long, for matching
xmcs under mirror vdd vdd sg13_hv_pmos w=2u l=20u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ matches xmcp

* compare vdd/3 with the VGS of xmc plus Ib/4 on 2.19 times the bias resistor
* The drop on the resistor is 0.55 V(nr) and rises from ss_cold to ff_hot by a little more than
* the VGS falls, so under falls once vdd passes 2.70 V to 2.87 V at the three sign-off corners.
xmc under tap1 src vss sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ moderate inversion at Ib/4, sets the VGS slope
xr1 src r1 vss rppd w=0.5u l=200u b=0 $ bias resistor's type, 16 x 400 squares
xr2 r1 r2 vss rppd w=0.5u l=200u b=0
xr3 r2 r3 vss rppd w=0.5u l=200u b=0
xr4 r3 r4 vss rppd w=0.5u l=200u b=0
xr5 r4 r5 vss rppd w=0.5u l=200u b=0
xr6 r5 r6 vss rppd w=0.5u l=200u b=0
xr7 r6 r7 vss rppd w=0.5u l=200u b=0
xr8 r7 r8 vss rppd w=0.5u l=200u b=0
xr9 r8 r9 vss rppd w=0.5u l=200u b=0
xr10 r9 r10 vss rppd w=0.5u l=200u b=0
xr11 r10 r11 vss rppd w=0.5u l=200u b=0
xr12 r11 r12 vss rppd w=0.5u l=200u b=0
xr13 r12 r13 vss rppd w=0.5u l=200u b=0
xr14 r13 r14 vss rppd w=0.5u l=200u b=0
xr15 r14 r15 vss rppd w=0.5u l=200u b=0
xr16 r15 vss vss rppd w=0.5u l=200u b=0

* short the last segment while ok is high, 70 mV to 110 mV of hysteresis
xmh r15 ok vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ a few kohm against the segment's 104 kohm

* invert under
* under sits part way between the rails while vdd rests within a few mV below the trip, so the
* pull-up is as weak as the divider's devices to keep the inverter's current near 0.1 uA there.
xmip over under vdd vdd sg13_hv_pmos w=0.3u l=50u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as xmd1
xmin over under vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ narrow, beats xmip

* pull ok_b down only through a bias unit
* ok therefore stays low with en low. The pull-up copies the divider's current.
xmop ok_b tap2 vdd vdd sg13_hv_pmos w=0.3u l=50u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as xmd1
xmog ok_b over sink vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmos sink ib vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ i0_mirror unit, Ib/4 beats the pull-up

* slow the edges of over and ok_b, ok_b from vdd so that ok starts low
* Their nanoamp currents switched them in a few ns, and at ss_cold Newton's method failed on that edge and
* the kit's compiled models returned NaN. 24 fF each gives edges of about a microsecond.
xcov over vss cap_cmim w=4u l=4u
xcok ok_b vdd cap_cmim w=4u l=4u

* drive ok
xmbp ok ok_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmbn ok ok_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

.ends vdd_detect
