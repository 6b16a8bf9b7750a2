* Switched I0 mirror
.subckt i0_mirror vdd vss ib en en_b range range_b i0u i0v1 i0v2 i0vo isrv4 isrv2

* take Ib into a four-unit diode
xmd1 ib ib vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, overdrive 0.2 V at Ib/4
xmd2 ib ib vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, overdrive 0.2 V at Ib/4
xmd3 ib ib vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, overdrive 0.2 V at Ib/4
xmd4 ib ib vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, overdrive 0.2 V at Ib/4

* switch the gate line of units 2 to 4 with the range
* The gate line of the switched units holds about 3.5 pF. A short switch shared it with ib at
* once, ib fell from 0.78 V to 0.17 V, every I0 and the supply detector's bias with it, and the servo
* lost its correction. The long switch draws well under Ib from the diode, so ib dips by about 13 %.
xms1 gate_hi range ib vss sg13_hv_nmos w=0.3u l=30u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ about 1 Mohm, gate line charged in about 8 us
* The units also turn off over about 8 us, because a step of I0 from four units to one moved every
* state by 60 mV to 90 mV, where the ramp moves them by 15 mV.
xms2 gate_hi range_b vss vss sg13_hv_nmos w=0.3u l=30u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as xms1
xms3 ib en_b vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ switch only, minimum width

* sink i0u, eight units high and two low
xmi0u_1 i0u ib vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units, so I0 is 2 Ib high and Ib/2 low
xmi0u_2 i0u gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units
xmi0u_3 i0u gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units
xmi0u_4 i0u gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units

* sink i0v1, eight units high and two low
xmi0v1_1 i0v1 ib vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units, so I0 is 2 Ib high and Ib/2 low
xmi0v1_2 i0v1 gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units
xmi0v1_3 i0v1 gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units
xmi0v1_4 i0v1 gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units

* sink i0v2, eight units high and two low
xmi0v2_1 i0v2 ib vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units, so I0 is 2 Ib high and Ib/2 low
xmi0v2_2 i0v2 gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units
xmi0v2_3 i0v2 gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units
xmi0v2_4 i0v2 gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units

* sink i0vo, eight units high and two low
xmi0vo_1 i0vo ib vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units, so I0 is 2 Ib high and Ib/2 low
xmi0vo_2 i0vo gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units
xmi0vo_3 i0vo gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units
xmi0vo_4 i0vo gate_hi vss vss sg13_hv_nmos w=4u l=30u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ two units

* sink isrv4, four units high and one low
xmisrv4_1 isrv4 ib vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, overdrive 0.2 V at Ib/4
xmisrv4_2 isrv4 gate_hi vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, matches the diode
xmisrv4_3 isrv4 gate_hi vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, matches the diode
xmisrv4_4 isrv4 gate_hi vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, matches the diode

* sink isrv2, two units high and one low
xmisrv2_1 isrv2 ib vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, overdrive 0.2 V at Ib/4
xmisrv2_2 isrv2 gate_hi vss vss sg13_hv_nmos w=2u l=30u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ unit, matches the diode

.ends i0_mirror
