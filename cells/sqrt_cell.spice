* Square-root cell
.subckt sqrt_cell vdd vss g da xo yd ya yb yc en

* translinear loop, unit W=1.4u L=6u
* The width keeps the Iy follower of the V2 cell, which drains into V3, saturated at 125 C and 3.0 V with a
* 1.5 V input, where 1u units lost 3 % of f-3dB. A longer unit loses that headroom.
xma da g vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u   $ I0 branch, unit
xmb xo da g g sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u      $ Ix follower, unit, well on its source
xmc1 c c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u   $ Iy diode, two units
xmc2 c c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u
xmd1 yd da c c sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u     $ Iy follower, two units, well on its source
xmd2 yd da c c sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u

* compensate the MA-MB loop
* Without a capacitor at da the loop oscillates. 25 fF is enough next to the unit's own gate
* capacitance, and more lifts the section's Q. It returns to vdd, where MA and the Iy diode sit, because
* on vss it held da still while vdd moved, so the Iy copies passed supply ripple into the states.
xcc da vdd cap_cmim w=4u l=4u

* hold da at vdd while en is low, so that no loop current flows
xoff da en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* output copies of Iy
xya1 ya c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u  $ Iy, two units
xya2 ya c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u
xyb1 yb c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u  $ 2 Iy, four units
xyb2 yb c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u
xyb3 yb c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u
xyb4 yb c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u
xyc1 yc c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u  $ 2 Iy, four units
xyc2 yc c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u
xyc3 yc c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u
xyc4 yc c vdd vdd sg13_hv_pmos w=1.4u l=6u ng=1 as=0.56p ad=0.56p ps=3.6u pd=3.6u
.ends sqrt_cell
