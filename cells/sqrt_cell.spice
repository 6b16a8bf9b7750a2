* Square-root cell
.subckt sqrt_cell vdd vss g da xo yd ya yb yc en

* translinear loop, unit W=0.5u L=3u: the square-root error stays within 5 % for I0/Ix from 0.1 to 6, and da stays above 0.4 V at Ix = 1.5 uA and 3.0 V
xma da g vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u   $ I0 branch, unit
xmb xo da g g sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u      $ Ix follower, unit, well on its source
xmc1 c c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u   $ Iy diode, two units
xmc2 c c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmd1 yd da c c sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u     $ Iy follower, two units, well on its source
xmd2 yd da c c sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* compensate the MA-MB loop, which otherwise rings by 20 %
xcc da vss cap_cmim w=5.8u l=5.8u

* hold da at vdd while en is low, so that no loop current flows
xoff da en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* output copies of Iy
xya1 ya c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ Iy, two units
xya2 ya c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xyb1 yb c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ 2 Iy, four units
xyb2 yb c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xyb3 yb c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xyb4 yb c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xyc1 yc c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ 2 Iy, four units
xyc2 yc c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xyc3 yc c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xyc4 yc c vdd vdd sg13_hv_pmos w=0.5u l=3u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
.ends sqrt_cell
