* State hold
.subckt state_hold vdd vss in v1 v2 v3 bgood vp1 vn1 run run_b release

* invert bgood
xmbp bgood_b bgood vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmbn bgood_b bgood vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* time the path's enable from bgood
* The timer's source is a copy of a bias unit on vp1, so it only charges once the bias lines conduct.
xmtc ramp vp1 vdd vdd sg13_hv_pmos w=0.5u l=32u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ an eighth of a bias unit
xmtr ramp bgood_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xctm ramp vss cap_cmim w=8u l=8u $ 100 fF, a few us after vp1 conducts

* sharpen the enable
xmrp1 run_b ramp vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmrn1 run_b ramp vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmrp2 run run_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmrn2 run run_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* time the release from the enable, about 15 us, while the loops start
xmsc settle vp1 vdd vdd sg13_hv_pmos w=0.5u l=32u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ as xmtc
xmsr settle run_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xcsm settle vss cap_cmim w=14u l=14u $ 300 fF, long enough for the loops at ff_hot, short enough for a 3 sigma start at ss_cold

* sharpen the release
xmlp1 release_b settle vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmln1 release_b settle vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmlp2 release release_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmln2 release release_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* tie V1 and V2 to in until released
* NMOS alone, because with the supply off and in driven a PMOS switch would pass in onto the
* states, whose PMOS junctions then forward-bias into vdd. Wide, so that at ss_cold with in at
* 1.5 V and a gate overdrive near 0.25 V it still carries the start-up currents of the loops.
xm1 v1 release_b in vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xm2 v2 release_b in vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* hold V3 one follower VSG below in until released
* The replica is a copy of the output buffer's follower at eight bias units, against its
* ten, so out starts near in, and its current is large enough to take up the path's start-up
* currents into V3. Its sink conducts from the bias lines' start to the release, so in carries
* a few uA for about 30 us and none while the filter runs or sleeps.
xmr r3 r3 in in sg13_hv_pmos w=20u l=1u ng=1 as=8p ad=8p ps=40.8u pd=40.8u $ the follower's size, well on in
xmrs r3 vn1 rs vss sg13_hv_nmos w=32u l=32u ng=1 as=12.8p ad=12.8p ps=64.8u pd=64.8u $ eight bias units in one device
xmro rs release_b vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm3 v3 release_b r3 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

.ends state_hold
