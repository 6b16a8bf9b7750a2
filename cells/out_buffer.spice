* Output buffer
.subckt out_buffer vdd vss v3 out en_b vp1

* follower, moderate inversion at 2 to 4 uA, well on its source to avoid body effect
xf vss v3 out out sg13_hv_pmos w=20u l=1u ng=1 as=8p ad=8p ps=40.8u pd=40.8u

* current source, ten bias units in both ranges
* A current switched with the range stepped the follower's VSG, and V3 with it, by about 23 mV at
* every range edge, which moved V3 by 50 mV.
xb1 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xb2 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xb3 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xb4 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xb5 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xb6 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xb7 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xb8 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xb9 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xb10 out vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* pull out to vss while en is low
xoff out en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
.ends out_buffer
