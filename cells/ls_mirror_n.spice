* Level-shift mirror, NMOS
.subckt ls_mirror_n vdd vss in out oc vn1 vn2 vp1 en_b

* mirror pair, 144 um2 each and long for a high output resistance at the low V3 node
* A longer device at the same area raises the overdrive, which cuts the pair's share of the path offset at half the
* speed. A larger pair (16u by 24u) lifted f-3dB by 20 % at ff_hot and widened its spread over the corners.
xm1 in g vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u
xm2 out g vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u

* output cascode holding out at the level of in, for a node above 0.8 V; tie oc to out on a low node
xm3 oc vn2 out vss sg13_hv_nmos w=10u l=2u ng=1 as=4p ad=4p ps=20.8u pd=20.8u     $ five times the common-gate device for ten times its current

* shunt feedback holding in one diode drop below vn2
xm4 g vn2 in vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u     $ common gate, moderate inversion at 2 Ib
xm5a in vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u  $ 2 Ib sink, two bias units
xm5b in vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xm6a g vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u   $ 2 Ib source, two bias units
xm6b g vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* hold the gate node at vss while en is low, since nothing else defines it then
xoff g en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* loop compensation: at 2 Ib and 340 fF the step overshoot stays under 5 % at every corner
xcc g vss cap_cmim w=15u l=15u
.ends ls_mirror_n
