* DC servo
.subckt dc_servo vdd vss in out is en bgood range range_b ib4 ib2 vok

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

* Bias an NMOS reference
xmnr nref ib4 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ ib4/80
xmnd nref nref vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Detect overload from the filtered input alone
* dlo rises once inf falls below about one NMOS VT, and dhi_b falls once inf is within
* about one PMOS VT of vdd. Both sit far outside the 1.2 V to 1.5 V input range.
xmlp dlo ib4 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ ib4/80 pull-up
xmln dlo inf vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ wide, trips below VT
xmhp dhi_b inf vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ wide, trips below VT
xmhn dhi_b nref vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ matches xmnd
xmhip dhi dhi_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmhin dhi dhi_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmop1 ovl_1 dlo vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmop2 ovl_b dhi ovl_1 vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmon1 ovl_b dlo vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmon2 ovl_b dhi vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmoip ovl ovl_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmoin ovl ovl_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* Hold until en, bgood and vok are all high
xmrp1 hold en vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xmrp2 hold bgood vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xmrp3 hold vok vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xmrn1 hold en hold_1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmrn2 hold_1 bgood hold_2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmrn3 hold_2 vok vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* Freeze for a delay after hold, overload or a range edge
* The delay lets the path settle from the state release or from the rail before the integrator runs.
* ib2/33 into 150 fF gives about 10 us in the high range and twice that in the low range, a few
* of the path's time constants.
xmdc late ib2 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ ib2/33
xmdh late hold vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmdo late ovl vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xcdl late vss cap_cmim w=10u l=10u $ 150 fF, was 480 fF before the states were held at their levels

* Restart the delay on each range edge
* rdl follows range through a starved inverter, so range and rdl differ for a few us after each edge.
xmep1 edge_1 ib2 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ ib2/33
xmep2 rdl_b range edge_1 vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmen2 rdl_b range edge_2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmen1 edge_2 nref vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ matches xmnd
xcedge rdl_b vss cap_cmim w=6u l=6u $ 55 fF, a few us at these currents
xmeip rdl rdl_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmein rdl rdl_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmer1 late range edge_3 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmer2 edge_3 rdl_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmef1 late range_b edge_4 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmef2 edge_4 rdl vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmlp1 frz late vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ weak, trips near one VT
xmln1 frz late vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmfp frz_b frz vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmfn frz_b frz vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* Sharpen the freeze edges
* frz follows the slow ramp of late, so it takes microseconds to cross the switches' thresholds. Driven
* by it, xmsp opened well before xmso closed, and tout, which sits between two current sources, was
* left floating in between. Two more inverters give edges of a few ns to the switches and the timer.
xmsp1 frzs frz_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ minimum logic device
xmsn1 frzs frz_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ minimum logic device
xmsp2 frzs_b frzs vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ minimum logic device
xmsn2 frzs_b frzs vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ minimum logic device

* Time the fast mode
* tf is cleared while frozen and then ramps up, so the fast tail fades out as tf nears vdd - VT.
xmtc tf ib2 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ ib2/33
xmtcl tfl ib2 vdd vdd sg13_hv_pmos w=0.56u l=10u ng=1 as=0.224p ad=0.224p ps=2.12u pd=2.12u $ added in the low range, wider than xmtc so the fast mode ends about as late in both ranges
xmtcs tf range_b tfl vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ switch, so the fast mode lasts as long in both ranges
xmtr tf frzs vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xctf tf vss cap_cmim w=23u l=23u $ 0.78 pF, the fade ends about 260 us after en at tt

* Compare out with in
xmtt1 mtt_1 ib4 vdd vdd sg13_hv_pmos w=0.63u l=10u ng=1 as=0.252p ad=0.252p ps=2.06u pd=2.06u $ ib4/128, slow tail: its crossing keeps the gain at 0.1 fc within 0.1 dB of the path
xmtt2 tct ib4 mtt_1 vdd sg13_hv_pmos w=0.63u l=10u ng=1 as=0.252p ad=0.252p ps=2.06u pd=2.06u $ second half of xmtt1
xmtf1 tcf ib2 vdd vdd sg13_hv_pmos w=9u l=10u ng=1 as=3.6p ad=3.6p ps=18.8u pd=18.8u $ 0.9 ib2, fast tail, keeps the linear range near 150 mV
xmtf2 tct tf tcf vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ fast-mode switch
xmtov tcs ovl tct vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ opens through overload
xmra sa vss tcs tcs sg13_hv_pmos w=1u l=30u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ degeneration in triode, sets the fast-mode gm for a time constant near 25 us
xmrb sb vss tcs tcs sg13_hv_pmos w=1u l=30u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ as xmra
* Each side's wells sit on its own source. With the wells at vdd the channels carried supply
* ripple through about 1 pF of gate onto outf, and through xrout into out (-25 dB at 1 MHz).
xmpa11 mpa1_1 inf sa sa sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair, 400 um2 per side
xmpa12 tout inf mpa1_1 sa sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpa21 mpa2_1 inf sa sa sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpa22 tout inf mpa2_1 sa sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpb11 mpb1_1 outf sb sb sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpb12 tcd outf mpb1_1 sb sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpb21 mpb2_1 outf sb sb sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmpb22 tcd outf mpb2_1 sb sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ matched pair
xmld11 mld1_1 tcd tcb vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ 200 um2 keeps the load near 0.7 mV sigma
xmld12 tcd tcd mld1_1 vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ long, for low drain sensitivity
xmlo11 mlo1_1 tcd tcb vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ as xmld11
xmlo12 tout tcd mlo1_1 vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ as xmld12
xmlb tcb tcb vss vss sg13_hv_nmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u $ one VGS keeps tout off vss

* Return the charge of the load's gate node
* As the fast tail fades, tcd falls and its gate charge is mirrored out of tout, which moved out by
* about +9 mV. px carries a copy of the tail current into a PMOS diode, so it rises by a similar log
* of the same current, and xccomp returns that charge into tout at the same pace.
xmlc px tcb vss vss sg13_hv_nmos w=5u l=5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u $ on tcb, which carries the whole tail, so px follows the tail alone and not the signal; short, so px follows the slow tail within tens of us
xmpc px px vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ weak inversion at the fast tail
xccomp px cpx cap_cmim w=23.5u l=23.5u $ 0.8 pF, trimmed on the handover at tt and ss_cold

* Take the return off tout once the fade is over
* px sits on a diode to vdd, so in the slow mode xccomp referred vint to vdd rather than to inh,
* fed a tenth of the input into the correction and lifted the gain at 0.1 fc by 0.4 dB. A second
* timer with four times the capacitance opens the switch well after the fade, at half the supply.
xmsc cpx cmp_x tout vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmtc2 tf2 ib2 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ as xmtc
xmtcl2 tfl2 ib2 vdd vdd sg13_hv_pmos w=0.56u l=10u ng=1 as=0.224p ad=0.224p ps=2.12u pd=2.12u $ as xmtcl
xmtcs2 tf2 range_b tfl2 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ as xmtcs
xmtr2 tf2 frzs vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xctf2 tf2 vss cap_cmim w=45u l=45u $ 3.0 pF, four times xctf
xmcp1 cmp_b tf2 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ long, since tf2 crosses slowly
xmcn1 cmp_b tf2 vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ long, since tf2 crosses slowly
xmcp2 cmp cmp_b vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ minimum logic device
xmcn2 cmp cmp_b vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ minimum logic device
xmcp3 cmp_x cmp vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ minimum logic device
xmcn3 cmp_x cmp vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ minimum logic device

* Balance the drain leakage of the pair at 125 C. The tout drain sees less reverse bias than
* the tcd drain, so it leaks less, and the difference would appear as offset.
xmdum tout vdd vdd vdd sg13_hv_pmos w=3.5u l=10u ng=1 as=1.4p ad=1.4p ps=7.8u pd=7.8u $ sized on ff_hot, low range

* Connect the transconductor to the integrator only while running
* While frozen its output is parked on inh, next to the level of vint, so closing the switch dumps little charge.
xmso vint frzs_b tout vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ NMOS only to keep leakage off vint
xmsp tout frzs inh vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* Keep a copy of the input, held through overload
* inh follows inf outside overload. The integrator and the steering reference return to it, so a rail
* at in leaves vint and the correction where they were.
xmkn inh ovl_b inf vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ switch
xmkp inh ovl inf vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ switch

* Integrate the error
xcint vint inh cap_cmim w=71u l=71u $ 7.5 pF

* Hold the integrator at zero correction until released
xmhh vint hold inh vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u $ NMOS only to keep leakage off vint

* Steer Is into V1. The second unit of each side is switched in for the high range,
* so the stage keeps its overdrive while its current doubles.
xmst sts ib2 vdd vdd sg13_hv_pmos w=24u l=10u ng=1 as=9.6p ad=9.6p ps=48.8u pd=48.8u $ 2.4 ib2, so Is reaches 160 mV times gm with margin
xmsi1 is vint sts sts sg13_hv_pmos w=0.33u l=16u ng=1 as=0.132p ad=0.132p ps=1.46u pd=1.46u $ long, so the wider current keeps the old gm and steers fully near 0.8 V
xmsr1 std inh sts sts sg13_hv_pmos w=0.33u l=16u ng=1 as=0.132p ad=0.132p ps=1.46u pd=1.46u $ as xmsi1
xmsi2 stdi vint sts sts sg13_hv_pmos w=0.47u l=16u ng=1 as=0.188p ad=0.188p ps=1.74u pd=1.74u $ wider than xmsi1 to even the crossing of the ranges
xmsr2 stdr inh sts sts sg13_hv_pmos w=0.47u l=16u ng=1 as=0.188p ad=0.188p ps=1.74u pd=1.74u $ as xmsi2
xmswi is range stdi vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ range switch
xmswr std range stdr vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ range switch
xmswip is range_b stdi vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ range switch
xmswrp std range_b stdr vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ range switch
xmsnd std std vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ steering load
xmsno is std vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u $ steering load

.ends dc_servo
