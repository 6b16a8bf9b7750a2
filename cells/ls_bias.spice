* Level-shift mirror bias
.subckt ls_bias vdd vss en en_b iref vn1 vn2 vp1 vp2 vlim

* NMOS current-source gate, Ib = iref/2 per unit
* Every bias unit here and in the mirrors, the keepers and the buffer is 4u by 32u, so that the
* difference of a mirror's source and sink adds little to the path offset.
xn1 vn1 vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u   $ two bias units
xn2 vn1 vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xin vnc en iref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u     $ input switch, opened while en is low
xnca vnc vnc vn1 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u   $ cascode gate level: twice the cascode at twice its current
xncb vnc vnc vn1 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* PMOS current-source gate
xp1 vp1 vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u   $ bias unit
xn3 c3 vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u    $ bias unit
xn9 vp1 vnc c3 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u     $ cascode: the unit sits at the drain voltage of its diode reference

* vn2 replica: mirror device over common-gate device, both at 2 Ib as in the NMOS mirror
xp2a vn2 vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u  $ two bias units
xp2b vn2 vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xn4 vn2 vn2 na vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u    $ replica of the common-gate device
xn5 na na vss vss sg13_hv_nmos w=16u l=8u ng=1 as=6.4p ad=6.4p ps=32.8u pd=32.8u    $ replica of the mirror device

* vp2 replica, the PMOS twin, at 2 Ib
xp3 pa pa vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u     $ replica of the mirror device
xp4 vp2 vp2 pa vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u     $ replica of the common-gate device, well at vdd as there
xn6a vp2 vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u  $ two bias units, as in the PMOS mirror
xn6b vp2 vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* current-limit level for the PMOS mirrors: the VSG of a narrow replica at Ib, plus an NMOS VGS at Ib
xp5 ra ra vdd vdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u $ sets the limit near 2.4 uA at ss_cold, above 1.7 uA for a 1.5 V input with V1 displaced by 4 sigma
xn7a ra vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u    $ two bias units: xn8 returns one, so xp5 carries Ib
xn7b ra vn1 vss vss sg13_hv_nmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xn8 vlim vlim ra vss sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u   $ replica of the clamp device at half its width
xp6 vlim vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u   $ bias unit

* pull every gate to its rail while en is low
xoff1 vn1 en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xoff2 vn2 en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xoff3 vp1 en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xoff4 vp2 en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xoff6 vnc en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xoff5 vlim en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
.ends ls_bias
