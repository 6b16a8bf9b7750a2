* Testbench scaffold for orisrd
*
* A deck includes the netlist, the nodesets if it starts from an operating
* point, and then this file. It must connect node tone to ground through its
* own signal source (a 0 V source where there is none) and run a transient
* that covers t_check. With that transient's plot current it then runs
*   source $ROOT/benches/alive.ctl
* which prints alive_iref_ratio and alive_step_ratio, and sets the vector
* alive to 1 or 0 in the const plot. The deck prints its figures only where
* alive is 1. The alive check leaves the current plot as it found it.
* signoff replaces $ROOT with the project's root, and so do the bench tests.
*
* Note that source replaces the deck that reset and alterparam reload, so a
* deck that changes a parameter and resets runs its alive checks afterwards on
* the transient plots that it kept. The .save line below keeps the nodes of
* the alive check, and ngspice keeps no .noise data while any node is saved,
* so a noise deck runs its alive check first and then deletes the saves.
*
* Any parameter below can be set again after the .include line, and the last
* value is the one used. The supply (with range following it), en and range
* each make one edge, so a deck sets for example
*   supply start:  vdd_from=0 t_power=10u power_rise=1u
*   en rising:     en_from=0 t_en=10u
*   en falling:    en_to=0 t_en={t_main}
*   range pulses:  range_from=0 range_to={vdd} t_range={t_main} range_width=399u range_period=600u
* The 20 mV alive step rises at t_step and returns 2.5/fc later, and the check
* compares out with in at t_step and t_check. A deck that sets t_step or
* t_check in its .control section must set both before the alive check.

.param range_hi=1 vdd=3.3 vin=1.3
.param fc={range_hi ? 100k : 25k}
.param t_step={0.5/fc} t_check={t_step+2/fc}
.param vdd_from={vdd} t_power=0 power_rise=1u
.param range_from={range_hi*vdd_from} range_to={range_hi*vdd} t_range={t_power} range_rise={power_rise}
.param range_width=1 range_period=2
.param en_from={vdd_from} en_to={vdd} t_en={t_power} en_rise={power_rise}
.csparam fc={fc}
.csparam t_step={t_step}
.csparam t_check={t_check}

* power and control the filter
vsup vdd 0 pulse({vdd_from} {vdd} {t_power} {power_rise} 1u 1 2)
vrange range 0 pulse({range_from} {range_to} {t_range} {range_rise} 1u {range_width} {range_period})
ven en 0 pulse({en_from} {en_to} {t_en} {en_rise} 1u 1 2)

* drive in through 10 kOhm with the 20 mV alive step
vdrive drive tone dc {vin} ac 1 pwl(0 {vin} {t_step} {vin} {t_step+200n} {vin+0.02}
+ {t_step+2.5/fc} {vin+0.02} {t_step+2.5/fc+200n} {vin})
rdrive drive in 10k

xdut vdd 0 in out range en orisrd
xload out 0 cap_cmim w=36.5u l=36.5u

* copy the bias core's relation
* The replica resistor carries the reference current Ib of the bias core, read
* from node nr. A unit device at Ib and a K device at Ib/4 with its source at nr
* and its bulk at ground then give VGS(unit) - VGS(K), which the core holds
* equal to Ib R. The replica devices have no mismatch (mm_ok=0), so that a
* seeded sample draws it in the filter alone.
ealive_r alive_r 0 xdut.xbias.nr 0 1
valive_sense alive_r alive_r0 0
xalive_r1 alive_r0 alive_r1 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r2 alive_r1 alive_r2 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r3 alive_r2 alive_r3 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r4 alive_r3 alive_r4 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r5 alive_r4 alive_r5 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r6 alive_r5 alive_r6 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r7 alive_r6 alive_r7 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r8 alive_r7 alive_r8 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r9 alive_r8 alive_r9 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r10 alive_r9 alive_r10 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r11 alive_r10 alive_r11 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r12 alive_r11 alive_r12 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r13 alive_r12 alive_r13 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r14 alive_r13 alive_r14 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r15 alive_r14 alive_r15 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
xalive_r16 alive_r15 0 0 rppd w=0.5u l=91.15u b=0 mm_ok=0
falive_unit 0 alive_unit valive_sense 1
xalive_unit alive_unit alive_unit 0 0 sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u mm_ok=0
falive_k 0 alive_k valive_sense 0.25
ealive_source alive_source 0 xdut.xbias.nr 0 1
xalive_k alive_k alive_k alive_source 0 sg13_hv_nmos w=1u l=90u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u mm_ok=0

* seed the replica diodes, without which Newton fails at ss_cold once the filter is seeded
.nodeset v(alive_unit)=1.6 v(alive_k)=1.6

.save in out xdut.xbias.nr alive_unit alive_k
.options method=gear reltol=1e-4
