* Supply level detector
.subckt vdd_detect vdd vss ib ok

* limit the stack current
xml lim ib vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1 as=0.48p ad=0.48p ps=3.2u pd=3.2u $ four times xmr, so the stack never draws more than about 35 nA

* stack two PMOS and one NMOS drop, as the signal path does
* The long devices reach 8 nA at 2.58 V (ss_cold), 2.28 V (tt) and 1.86 V (ff_hot), a little above the supply the path needs at each corner.
xmp1 s1 s1 lim lim sg13_hv_pmos w=0.3u l=20u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ well on its source
xmp2 s2 s2 s1 s1 sg13_hv_pmos w=0.3u l=20u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ well on its source
xmn1 s2 s2 vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* compare a copy of the stack current with the reference
xmn2 okb s2 vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ matches xmn1
xmr okb ib vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ ib/33, about 8 nA in the high range

* square the output
xmip ok okb vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmin ok okb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

.ends vdd_detect
