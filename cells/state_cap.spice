* State capacitor
.subckt state_cap vdd vss top range range_b vp1

* fixed part with its phase lead
* The 46.3 kOhm in series puts a zero near 1.15 MHz in the high range, whose phase lead cancels the
* excess phase of the loops' own poles at fc. The zero follows cmim and, through four fifths of the lead,
* rppd, as fc does. The loops' excess phase grows with temperature while a lead of rppd alone keeps its
* phase, so the last fifth is rsil, whose +3100 ppm/K holds the section Q over temperature.
xrz1 top lead1 vss rppd w=0.5u l=18u b=0  $ four rppd segments, 37.4 kOhm at tt and 27 C, three above the tap
xrz2 lead1 lead2 vss rppd w=0.5u l=18u b=0
xrz3 lead2 lead3 vss rppd w=0.5u l=18u b=0
xrw1 lead3 tc0 vss rppd w=0.5u l=18u b=0  $ below the tap of the switched part
xrt1 tc0 tc1 vss rsil w=0.5u l=22.4u b=0  $ 28 rsil segments, 8.9 kOhm at tt and 27 C
xrt2 tc1 tc2 vss rsil w=0.5u l=22.4u b=0
xrt3 tc2 tc3 vss rsil w=0.5u l=22.4u b=0
xrt4 tc3 tc4 vss rsil w=0.5u l=22.4u b=0
xrt5 tc4 tc5 vss rsil w=0.5u l=22.4u b=0
xrt6 tc5 tc6 vss rsil w=0.5u l=22.4u b=0
xrt7 tc6 tc7 vss rsil w=0.5u l=22.4u b=0
xrt8 tc7 tc8 vss rsil w=0.5u l=22.4u b=0
xrt9 tc8 tc9 vss rsil w=0.5u l=22.4u b=0
xrt10 tc9 tc10 vss rsil w=0.5u l=22.4u b=0
xrt11 tc10 tc11 vss rsil w=0.5u l=22.4u b=0
xrt12 tc11 tc12 vss rsil w=0.5u l=22.4u b=0
xrt13 tc12 tc13 vss rsil w=0.5u l=22.4u b=0
xrt14 tc13 tc14 vss rsil w=0.5u l=22.4u b=0
xrt15 tc14 tc15 vss rsil w=0.5u l=22.4u b=0
xrt16 tc15 tc16 vss rsil w=0.5u l=22.4u b=0
xrt17 tc16 tc17 vss rsil w=0.5u l=22.4u b=0
xrt18 tc17 tc18 vss rsil w=0.5u l=22.4u b=0
xrt19 tc18 tc19 vss rsil w=0.5u l=22.4u b=0
xrt20 tc19 tc20 vss rsil w=0.5u l=22.4u b=0
xrt21 tc20 tc21 vss rsil w=0.5u l=22.4u b=0
xrt22 tc21 tc22 vss rsil w=0.5u l=22.4u b=0
xrt23 tc22 tc23 vss rsil w=0.5u l=22.4u b=0
xrt24 tc23 tc24 vss rsil w=0.5u l=22.4u b=0
xrt25 tc24 tc25 vss rsil w=0.5u l=22.4u b=0
xrt26 tc25 tc26 vss rsil w=0.5u l=22.4u b=0
xrt27 tc26 tc27 vss rsil w=0.5u l=22.4u b=0
xrt28 tc27 plate vss rsil w=0.5u l=22.4u b=0
xcf plate vss cap_cmim w=44.3u l=44.3u  $ 2.95 pF: 3 pF with the wiring, less the 2 % that the rsil segments add to the plate

* switched part, on in the low range
* It joins the lead three segments down, so that the low range sees about two thirds of the lead's phase
* and its section Q stays near that of the high range.
xcs idle vss cap_cmim w=41.8u l=41.8u  $ 2.63 pF, which centres the 25 kHz range in its window with the 100 kHz range in its own
xsn lead3 range_b idle vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xsp lead3 range idle vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* keeper: a follower that holds the idle part at the state level in the high range
xkt tail range_b tsrc vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ tail switch
xkb tsrc vp1 vdd vdd sg13_hv_pmos w=4u l=32u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u        $ tail, bias unit
xk1 kd plate tail tail sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u          $ pair, input down to vss for the low V3 node
xk2 idle idle tail tail sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk3 kd kd vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xk4 idle kd vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xkz kd range_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u      $ holds kd at vss while the keeper is off, so kd never floats
.ends state_cap
