* Level-shift mirror, PMOS
.subckt ls_mirror_p vdd vss in o1 o2 o3 vp1 vp2 vn1 vn2 vlim en

* mirror, 2 um2 each, so that the gate node stays fast at the converter's current of 0.15 uA to 0.5 uA
* Its phase lag falls as the input level raises that current, and the section Q falls with it. Devices of
* 2u by 4u doubled that fall. An unused output is tied to vdd and carries nothing.
xm1 in g vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xo1 o1 g vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xo2 o2 g vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xo3 o3 g vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* shunt feedback holding in one diode drop above vp2
xm4 g vp2 in vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u     $ common gate at 2 Ib, well at vdd so that g never forward-biases it in overload
xm5a in vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u  $ 2 Ib source, two bias units
xm5b in vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xm6a s6 vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u   $ 2 Ib sink, two bias units
xm6b s6 vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xm7 g vn2 s6 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u      $ cascode, so the sink sees the drain voltage of its reference and matches the source

* current limit: hold the gate node up so that no output exceeds about 2.4 uA at ss_cold and 2.8 uA at ff_hot, below the fold-back near 3.4 uA; a larger Ix would fold the square-root loop back and latch the filter
xcl vdd vlim g vss sg13_hv_nmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u    $ four times the replica, so it overcomes the 2 Ib sink

* hold the gate node at vdd while en is low
xoff g en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* loop compensation, 24 fF for under 2 % step overshoot at every corner
xcc g vdd cap_cmim w=4u l=4u
.ends ls_mirror_p
