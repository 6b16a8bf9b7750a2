* DC servo
.subckt dc_servo vdd vss in out is en en_b bgood range range_b ib4 ib2

* input low-pass, about 25 kHz
xrin1 in rin_1 vss rppd w=0.5u l=480u b=0
xrin2 rin_1 rin_2 vss rppd w=0.5u l=480u b=0
xrin3 rin_2 rin_3 vss rppd w=0.5u l=480u b=0
xrin4 rin_3 inf vss rppd w=0.5u l=480u b=0
xcin inf vss cap_cmim w=60u l=60u

* isolate the pair gate from out
xrout out outf vss rppd w=0.5u l=480u b=0

* bias inputs
xmb41 ib4 ib4 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmb42 ib4 ib4 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmb43 ib4 ib4 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmb44 ib4 ib4 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmb2 ib2 ib2 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u

* transconductor
xmtt1 mtt_1 ib4 vdd vdd sg13_hv_pmos w=0.63u l=10u ng=1 as=0.252p ad=0.252p ps=2.06u pd=2.06u $ sets the loop crossing
xmtt2 tcs ib4 mtt_1 vdd sg13_hv_pmos w=0.63u l=10u ng=1 as=0.252p ad=0.252p ps=2.06u pd=2.06u
xmpa11 mpa1_1 ga tcs vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ 400 um2 per side
xmpa12 vint ga mpa1_1 vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmpa21 mpa2_1 ga tcs vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmpa22 vint ga mpa2_1 vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmpb11 mpb1_1 gb tcs vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmpb12 tcd gb mpb1_1 vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmpb21 mpb2_1 gb tcs vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmpb22 tcd gb mpb2_1 vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmld11 mld1_1 tcd tcb vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmld12 tcd tcd mld1_1 vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmlo11 mlo1_1 tcd tcb vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmlo12 vint tcd mlo1_1 vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmlb tcb tcb vss vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ lifts the load so that vint stops near full steer
xmdum vint vdd vdd vdd sg13_hv_pmos w=3.5u l=10u ng=1 as=1.4p ad=1.4p ps=7.8u pd=7.8u $ balances drain leakage at 125 C
xmtx tcx ib4 vdd vdd sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmtxs tcs norm tcx vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* pair inputs, swapped during overload to discharge the integrator
xmsan ga norm inf vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsap ga ovl inf vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsav ga ovl vint vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsbn gb norm outf vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsbp gb ovl outf vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsin gb ovl inf vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsip gb norm inf vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* integrator
xcint vint in cap_cmim w=71u l=71u

* hold
xmbgp bgood_b bgood vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmbgn bgood_b bgood vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmhe vint en_b in vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmhb vint bgood_b in vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* steering stage
xmst sts ib2 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
xmsi1 is vint sts sts sg13_hv_pmos w=0.33u l=10u ng=1 as=0.132p ad=0.132p ps=1.46u pd=1.46u
xmsr1 std in sts sts sg13_hv_pmos w=0.33u l=10u ng=1 as=0.132p ad=0.132p ps=1.46u pd=1.46u
xmsi2 stdi vint sts sts sg13_hv_pmos w=0.47u l=10u ng=1 as=0.188p ad=0.188p ps=1.74u pd=1.74u
xmsr2 stdr in sts sts sg13_hv_pmos w=0.47u l=10u ng=1 as=0.188p ad=0.188p ps=1.74u pd=1.74u
xmswi is range stdi vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmswr std range stdr vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmsnd std std vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmsno is std vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* overload comparators
xmdt cls ib4 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmda olo outf cls vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmdb cld inf cls vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmdnd cld cld vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmdno olo cld vss vss sg13_hv_nmos w=8u l=4u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xmut chs ib4 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmua ohi inf chs vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmub chd outf chs vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmund chd chd vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmuno ohi chd vss vss sg13_hv_nmos w=8u l=4u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u

* overload flag
xmnt norm ib4 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmnl norm olo vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmnh norm ohi vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmne norm en_b vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmng norm bgood_b vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmip ovl norm vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmin ovl norm vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

.ends dc_servo
