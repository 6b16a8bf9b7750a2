* Square-root cell
.subckt sqrt_cell vdd vss g da xo yd ya yb yc en

* translinear loop, unit W=1u L=6u
* The unit keeps the overdrive of a 0.5u by 3u device at four times its area, which halves the
* cell's share of the path offset. A larger unit lifts f-3dB at ff_hot faster than the lead resistor of state_cap can follow.
xma da g vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u   $ I0 branch, unit
xmb xo da g g sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u      $ Ix follower, unit, well on its source
xmc1 c c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u   $ Iy diode, two units
xmc2 c c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmd1 yd da c c sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u     $ Iy follower, two units, well on its source
xmd2 yd da c c sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* compensate the MA-MB loop
* Without a capacitor at da the loop oscillates. 25 fF is enough next to the unit's own gate
* capacitance, and more lifts the section's Q. It returns to vdd, where MA and the Iy diode sit, because
* on vss it held da still while vdd moved, so the Iy copies passed supply ripple into the states.
xcc da vdd cap_cmim w=4u l=4u

* hold da at vdd while en is low, so that no loop current flows
xoff da en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* output copies of Iy
xya1 ya c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ Iy, two units
xya2 ya c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xyb1 yb c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ 2 Iy, four units
xyb2 yb c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xyb3 yb c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xyb4 yb c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xyc1 yc c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ 2 Iy, four units
xyc2 yc c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xyc3 yc c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xyc4 yc c vdd vdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
.ends sqrt_cell
