* Level-shift mirror, NMOS
.subckt ls_mirror_n vdd vss in out oc vn1 vn2 vp1 en_b

* mirror pair, overdrive 0.15 V at 3.2 uA so that a low node is sunk down to 0.25 V, long for a high output resistance at the low V3 node
xm1 in g vss vss sg13_hv_nmos w=16u l=8u ng=1 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xm2 out g vss vss sg13_hv_nmos w=16u l=8u ng=1 as=6.4p ad=6.4p ps=32.8u pd=32.8u

* output cascode holding out at the level of in, for a node above 0.8 V; tie oc to out on a low node
xm3 oc vn2 out vss sg13_hv_nmos w=10u l=2u ng=1 as=4p ad=4p ps=20.8u pd=20.8u     $ five times the common-gate device for ten times its current

* shunt feedback holding in one diode drop below vn2
xm4 g vn2 in vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u     $ common gate, moderate inversion at 2 Ib
xm5a in vn1 vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ 2 Ib sink, two bias units
xm5b in vn1 vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm6a g vp1 vdd vdd sg13_hv_pmos w=1u l=8u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u   $ 2 Ib source, two bias units
xm6b g vp1 vdd vdd sg13_hv_pmos w=1u l=8u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* hold the gate node at vss while en is low, since nothing else defines it then
xoff g en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* loop compensation: at 2 Ib and 340 fF the step overshoot stays under 5 % at every corner
xcc g vss cap_cmim w=15u l=15u
.ends ls_mirror_n
