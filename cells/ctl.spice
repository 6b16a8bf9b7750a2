* Control inverters
.subckt ctl vdd vss range en range_b en_b

* invert range
xmp1 range_b range vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ narrow, 1 um long for low leakage
xmn1 range_b range vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ narrow, 1 um long for low leakage

* invert en
xmp2 en_b en vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ narrow, 1 um long for low leakage
xmn2 en_b en vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ narrow, 1 um long for low leakage

.ends ctl
