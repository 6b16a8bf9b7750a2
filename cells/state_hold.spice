* State hold
.subckt state_hold vdd vss in v1 v2 v3 bgood vp1 release

* invert bgood
xmbp bgood_b bgood vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmbn bgood_b bgood vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* time the release from bgood
xmtc ramp vp1 vdd vdd sg13_hv_pmos w=0.5u l=32u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ an eighth of a bias unit
xmtr ramp bgood_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xctm ramp vss cap_cmim w=10u l=10u

* sharpen the release
xmrp1 release_b ramp vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmrn1 release_b ramp vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmrp2 release release_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmrn2 release release_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* tie the states to in until released
* NMOS alone, because with the supply off and in driven a PMOS switch would pass in onto the
* states, whose PMOS junctions then forward-bias into vdd. Wide, so that at ss_cold with in at
* 1.5 V and a gate overdrive near 0.25 V it still carries the tens of uA of the hold.
xm1 v1 release_b in vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xm2 v2 release_b in vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* hold V3 at vss, so that out sits one VSG above it
xm3n v3 release_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

.ends state_hold
