* DC servo
.subckt dc_servo vdd vss in out is en en_b bgood range range_b ib4 ib2

* Low-pass the input, about 25 kHz
xrin1 in rin_1 vss rppd w=0.5u l=480u b=0 $ a quarter of 1 Mohm
xrin2 rin_1 rin_2 vss rppd w=0.5u l=480u b=0 $ a quarter of 1 Mohm
xrin3 rin_2 rin_3 vss rppd w=0.5u l=480u b=0 $ a quarter of 1 Mohm
xrin4 rin_3 inf vss rppd w=0.5u l=480u b=0 $ a quarter of 1 Mohm
xcin inf vss cap_cmim w=60u l=60u $ 5.4 pF, with the gates about 25 kHz

* Isolate the pair gate from out
xrout out outf vss rppd w=0.5u l=480u b=0 $ 250 kohm hides the 0.5 pF gate from the buffer

* Take the bias currents
xmb41 ib4 ib4 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ wide, so one narrow copy gives a few nA
xmb42 ib4 ib4 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ as xmb41
xmb43 ib4 ib4 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ as xmb41
xmb44 ib4 ib4 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ as xmb41
xmb2 ib2 ib2 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ low overdrive, matches xmst

* Compare out with in
xmtt1 mtt_1 ib4 vdd vdd sg13_hv_pmos w=0.63u l=10u ng=1 as=0.252p ad=0.252p ps=2.06u pd=2.06u $ ib4/90 sets the loop crossing
xmtt2 tcs ib4 mtt_1 vdd sg13_hv_pmos w=0.63u l=10u ng=1 as=0.252p ad=0.252p ps=2.06u pd=2.06u $ second half of xmtt1
xmpa11 mpa1_1 ga tcs vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair, 400 um2 per side
xmpa12 vint ga mpa1_1 vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpa21 mpa2_1 ga tcs vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpa22 vint ga mpa2_1 vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpb11 mpb1_1 gb tcs vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpb12 tcd gb mpb1_1 vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpb21 mpb2_1 gb tcs vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpb22 tcd gb mpb2_1 vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmld11 mld1_1 tcd tcb vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ 200 um2 keeps the load near 0.7 mV sigma
xmld12 tcd tcd mld1_1 vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ long, for low drain sensitivity
xmlo11 mlo1_1 tcd tcb vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ as xmld11
xmlo12 vint tcd mlo1_1 vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ as xmld12
xmlb tcb tcb vss vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ one VGS keeps vint off vss

* Balance the drain leakage of the pair at 125 C. The vint drain sees less reverse bias than
* the tcd drain, so it leaks less, and the difference would appear as offset.
xmdum vint vdd vdd vdd sg13_hv_pmos w=3.5u l=10u ng=1 as=1.4p ad=1.4p ps=7.8u pd=7.8u $ sized on ff_hot, low range

* Boost the tail during hold, so that the pair and its load have settled when bgood releases
* the integrator. The boost is left off in overload because it made the operating point hard to find.
xmtx tcx ib4 vdd vdd sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ about 5x the tail
xmtxe tcs en tcx vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ long, to keep its leakage out of the tail at 125 C
xmtxb tcs bgood tcx vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ as xmtxe
xmtxl tcs late tcx vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ as xmtxe, through the delayed hold

* Select the pair inputs. During overload and hold the pair compares vint with inf, which
* drives the integrator towards zero correction instead of freezing it, so it cannot drift to a clamp.
xmsan ga norm inf vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ switch
xmsap ga ovl inf vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ switch
xmsav ga ovl vint vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ switch, NMOS only to keep leakage off vint
xmsbn gb norm outf vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ switch
xmsbp gb ovl outf vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ switch
xmsin gb ovl inf vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ switch
xmsip gb norm inf vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ switch

* Integrate the error. The capacitor returns to in, not vss, so the input signal moves both
* steering gates together and Is does not follow it.
xcint vint in cap_cmim w=71u l=71u $ 7.5 pF

* Hold the integrator at zero correction while en is low or bgood is low
xmbgp bgood_b bgood vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ inverter
xmbgn bgood_b bgood vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ inverter
xmhe vint en_b in vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ NMOS only to keep leakage off vint
xmhb vint bgood_b in vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ as xmhe
xmhd vint late_b in vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ as xmhe

* Keep holding for about 3/fc after bgood rises, so that the path has settled from power-up
* before the integrator starts. The delay scales with the range, since ib4 does.
xmdl late ib4 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ about ib4/130
xmdr late bgood_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ reset while bgood is low
xcdl late vss cap_cmim w=9u l=9u $ 120 fF
xmlp late_b late vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ weak inverter, trips near one VT
xmln late_b late vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Steer Is into V1. The second unit of each side is switched in for the high range,
* so the stage keeps its overdrive while its current doubles.
xmst sts ib2 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ low overdrive for headroom at 3.0 V
xmsi1 is vint sts sts sg13_hv_pmos w=0.33u l=10u ng=1 as=0.132p ad=0.132p ps=1.46u pd=1.46u $ full steer near 0.5 V
xmsr1 std in sts sts sg13_hv_pmos w=0.33u l=10u ng=1 as=0.132p ad=0.132p ps=1.46u pd=1.46u $ as xmsi1
xmsi2 stdi vint sts sts sg13_hv_pmos w=0.47u l=10u ng=1 as=0.188p ad=0.188p ps=1.74u pd=1.74u $ wider than xmsi1 to even the crossing of the ranges
xmsr2 stdr in sts sts sg13_hv_pmos w=0.47u l=10u ng=1 as=0.188p ad=0.188p ps=1.74u pd=1.74u $ as xmsi2
xmswi is range stdi vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ range switch
xmswr std range stdr vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ range switch
xmswip is range_b stdi vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ range switch
xmswrp std range_b stdr vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ range switch
xmsnd std std vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ steering load
xmsno is std vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ steering load

* Detect overload. The 4:1 pair and 1:8 mirror place the threshold just above the
* correction range (about 140 mV at tt), so a path offset the servo can correct never holds it in overload.
xmdt cls ib4 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ ib4/80
xmda olo outf cls vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ unit
xmdb cld inf cls vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 4 units set the threshold
xmdnd cld cld vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ unit
xmdno olo cld vss vss sg13_hv_nmos w=8u l=4u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u $ 8 units set the threshold
xmut chs ib4 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ ib4/80
xmua ohi inf chs vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ unit
xmub chd outf chs vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 4 units set the threshold
xmund chd chd vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ unit
xmuno ohi chd vss vss sg13_hv_nmos w=8u l=4u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u $ 8 units set the threshold

* Combine overload and hold into norm and ovl
xmnt norm ib4 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ ib4/80 pull-up
xmnl norm olo vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ outpulls the pull-up
xmnh norm ohi vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ as xmnl
xmne norm en_b vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ as xmnl
xmng norm bgood_b vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ as xmnl
xmip ovl norm vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ inverter
xmin ovl norm vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ inverter

.ends dc_servo
