* Constant-gm bias
.subckt cgm_bias vdd vss en en_b ib_i0 ib_ls bgood

* mirror the two core branches
xmp1 vp vp vdd vdd sg13_hv_pmos w=3u l=10u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u $ long for output resistance, wide so xmp2 and the K devices keep 0.4 V of drain headroom at 125 C and 3.0 V
xmp2 vn vp vdd vdd sg13_hv_pmos w=3u l=10u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u $ matches xmp1

* compare the unit device with K = 4 units
* The units are long and wider than the converter. Their overdrive, about 1 V at tt, makes Ib rise with
* temperature as fast as the converter's beta falls, so gm holds over -40 C to 125 C, where 0.3u by 10u units
* left it 13 % higher at -40 C than at 125 C.
xmn1 vn vn vss vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ unit
xmn2a vp vn nr vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ one of four
xmn2b vp vn nr vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ one of four
xmn2c vp vn nr vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ one of four
xmn2d vp vn nr vss sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ one of four

* set Ib with the resistor, 16 x 91.15 um segments, 2917 squares in all, which centres f-3dB in the window over the crossings of supply, temperature, process and passives
xr1 nr r1 vss rppd w=0.5u l=91.15u b=0
xr2 r1 r2 vss rppd w=0.5u l=91.15u b=0
xr3 r2 r3 vss rppd w=0.5u l=91.15u b=0
xr4 r3 r4 vss rppd w=0.5u l=91.15u b=0
xr5 r4 r5 vss rppd w=0.5u l=91.15u b=0
xr6 r5 r6 vss rppd w=0.5u l=91.15u b=0
xr7 r6 r7 vss rppd w=0.5u l=91.15u b=0
xr8 r7 r8 vss rppd w=0.5u l=91.15u b=0
xr9 r8 r9 vss rppd w=0.5u l=91.15u b=0
xr10 r9 r10 vss rppd w=0.5u l=91.15u b=0
xr11 r10 r11 vss rppd w=0.5u l=91.15u b=0
xr12 r11 r12 vss rppd w=0.5u l=91.15u b=0
xr13 r12 r13 vss rppd w=0.5u l=91.15u b=0
xr14 r13 r14 vss rppd w=0.5u l=91.15u b=0
xr15 r14 r15 vss rppd w=0.5u l=91.15u b=0
xr16 r15 vss vss rppd w=0.5u l=91.15u b=0

* source Ib to i0_mirror and ls_bias
xmp3 ib_i0 vp vdd vdd sg13_hv_pmos w=3u l=10u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u $ matches xmp1
xmp4 ib_ls vp vdd vdd sg13_hv_pmos w=3u l=10u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u $ matches xmp1

* pull the bias gates to the rails while disabled
xmp5 vp en vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ switch only, minimum width
xmn3 vn en_b vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ switch only, minimum width

* sense the reference
* Start is pulled up by a weak device gated by vn and pulled down by a
* quarter-unit stack, so it falls once Ib passes about half its nominal value.
* The pull-up is one long device rather than a stack of short ones. The inner nodes of such a
* stack float while it is off in a supply ramp, and Newton's method diverged on them.
xmp6 start vn_copy vdd vdd sg13_hv_pmos w=0.3u l=200u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ 200 um long, about 50 nA at tt
xmn4 start vn sense1 vss sg13_hv_nmos w=0.3u l=27u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ 4 in series, unit current / 4
xmn5 sense1 vn sense2 vss sg13_hv_nmos w=0.3u l=27u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ 4 in series, unit current / 4
xmn6 sense2 vn sense3 vss sg13_hv_nmos w=0.3u l=27u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ 4 in series, unit current / 4
xmn7 sense3 vn vss vss sg13_hv_nmos w=0.3u l=27u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ 4 in series, unit current / 4
xmp26 start en vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ switch only, minimum width

* copy vn for the pull-up
* The pull-up's 60 um2 gate lies over a channel at vdd. Hung on vn it coupled supply ripple into the
* reference loop and moved Ib by 45 %/V at 100 kHz, so its gate follows a copy of vn outside the loop.
xmp7 vn_copy vp vdd vdd sg13_hv_pmos w=3u l=40u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u $ a quarter of xmp1's current
xmn14 vn_copy vn_copy vss vss sg13_hv_nmos w=0.3u l=108u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ the unit's VGS at a quarter of its current

* kick the mirror while start is high
xmn8 vp start kick vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ long, limits the kick to a few uA
xmn9 kick en vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ switch only, minimum width

* flag a starved mirror
* Hold bgood low while vp is near vss. Below about 2 V of supply the mirror
* is starved and the weak pull-up cannot pull start high.
xmp27 starved vp vdd vdd sg13_hv_pmos w=0.3u l=40u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ 40 um long, about 50 nA at tt
xmn10 starved vp vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ minimum width, beats the stack once vp clears VT

* drive bgood from en, start and starved
xmp31 nor1 en_b vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ logic, minimum width
xmp32 nor2 starved nor1 vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ logic, minimum width
xmp33 bgood start nor2 vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ logic, minimum width
xmn11 bgood start vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ logic, minimum width
xmn12 bgood en_b vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ logic, minimum width
xmn13 bgood starved vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ logic, minimum width

.ends cgm_bias
