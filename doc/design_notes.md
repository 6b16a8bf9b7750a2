# Design notes

Each entry is a failure met while the design was built, with its cause and the fix. The runs named are the block or section checks made at the time, with ideal bias currents standing in for the bias blocks unless said otherwise.

## Converter headroom in the translinear loop

The plan let each square-law converter sink its current straight from the PMOS loop. With the kit's converter device (w=0.3u l=10u, fitted VT 0.75 V at ss and -40 C) a 1.5 V input needs 0.75 V of drain voltage, while the loop node sits two PMOS gate-source drops below a 3.0 V supply, about 0.45 V to 0.65 V. The converter would leave saturation, and its square law with it.

Fix: each converter now sinks from the input of a PMOS level-shift mirror (ls_mirror_p), held about 0.85 V below vdd, and the mirror sources Ix into the follower side of the loop. I0 is sunk at the top device of the loop. The loop node then only needs the I0 mirror's compliance.

## Output conductance of the NMOS sink mirrors

An isolated run of ls_mirror_n (3 uA in, output held at 1.3 V, tt) gave a 2.2 % current error, nearly all of it from the different drain voltages of the mirror pair (0.57 V against 1.3 V) with L = 4 um. At the state nodes that is about 60 nA, or 30 mV at the output.

Fix: an output cascode biased from vn2, so that the output device sits at the input's drain voltage, for the nodes V1 and V2. Node V3 sits too low for a cascode, so the mirror pair was lengthened to L = 8 um, which halved the passband loss from that node's output conductance (path gain at 0.1 fc from -0.40 dB to -0.20 dB, tt, high range).

## Operating point not converging

The first core runs printed node voltages that were not a solution: ngspice fell back to its transient operating point after Newton, gmin and source stepping failed, and stopped while 0.6 uA still flowed into node V1. The output offset read as -160 mV.

Fix: benches give nodesets for the signal-path nodes and a larger iteration limit (itl1 = 1000). Each run must be checked for the fallback note.

## Shunt-feedback loops ringing

Stepped by 20 % of their input current, the flipped-voltage-follower mirrors overshot by 20 % (NMOS) and 29 % (PMOS) at tt, and by 37 % and 57 % at ss_cold. The common-gate device's transconductance at Ib was too low for the capacitance at the input node.

Fix: the NMOS mirror runs its shunt loop at 2 Ib, and both mirrors have a MIM capacitor at the gate node (340 fF and 150 fF). The overshoot is now 0 % to 4 % (NMOS) and under 0.1 % (PMOS) at the three corners.

## Bandwidth ratio above 4.3

With the switched capacitor equal to the fixed one the ratio came out at 4.36 to 4.43. The low range has less excess phase, so its f-3dB is lifted less, and the loop devices run at a lower overdrive at I0/4.

Fix: the switched MIM was trimmed from 44 um to 39 um square.

## Range switch in the output buffer

The PMOS switch that adds three bias units in the high range sat at 1.3 V with its well at vdd, so its threshold rose by body effect and it barely turned on at ss and -40 C. It was replaced by an NMOS switch driven by range.

## Latch of the square-root loop at large inputs

Beyond a certain Ix the node da of a square-root cell reaches the floor of its I0 sink. Iy then stops growing while Ix goes on, so the term 2Iy - Ix falls instead of rising. A power-up run at ss_cold in the low range (ideal bias currents) settled with V1 at 2.36 V and V2 at 2.59 V and the V1 converter at 5.1 uA, and a further run at 125 C and 3.0 V found the same second state. Out stayed close to in in that state, so a check of out against in alone would pass it.

Fix: every ls_mirror_p output is limited to about 10 Ib by a clamp on its gate node (vlim from ls_bias), well below the fold-back point (3.4 uA at ss_cold, high range). The limit is 1.9 uA at tt and 1.5 uA at ss_cold (ls_mirror_p alone, bias as in the filter), and it starts to compress near 1 uA at ss_cold, which is where a 1.5 V input puts the converter current. The common-gate device's well moved from its source to vdd, because its drain-to-well junction forward-biased once the clamp held the gate node.

## Bias current difference in the level-shift mirrors

The flipped-voltage-follower mirrors pass the difference between their two bias devices one for one into every copy. The NMOS unit that sets vp1 sat at 2.2 V of drain voltage against 0.8 V for its diode reference, so the PMOS bias ran about 2 % high. The path offset was -11 mV (high range) and -25 mV (low range) at tt.

Fix: a cascode on that unit, and on the sink of each PMOS mirror, biased from a diode stacked on the vn1 reference (vnc), so that each bias device sits at its reference's drain voltage. The path offset without the servo fell to -0.4 mV and -0.7 mV at tt. Cascoding from vn2 first made a zero-current state (vp1 needed vn2 and vn2 needed vp1), and the bias stayed off at power-up.

## Ringing of the MA-MB loop in the square-root cell

The follower MB and the top device MA form a local loop with no dominant pole. A 10 nA step into g overshot by about 20 % on the 2Iy copy at every corner. Fix: a 50 fF MIM at da.

## Floating nodes with en low

With en low, the gate nodes of the level-shift mirrors and the da nodes of the cells were defined by nothing, and the en-low supply current crept up to 6 uA to 12 uA in a transient. Fix: en switches pull each mirror gate node and each da node to its rail. The en-low current is now a few nA.

## Bias and servo

- The beta-multiplier gave 0.40 uA instead of 0.57 uA at the planned 540 kOhm, because the K devices see body effect and run at a low overdrive. The resistor was set from simulated f-3dB instead, 2112 squares, and later 2000 squares for the resized core.
- bgood first went high the moment en rose, and later followed vdd while the mirror was starved in a slow ramp. The start node is now held high while disabled and a starved flag keeps bgood low.
- In the servo, long series stacks in the tail mirrors made the DC solve fail, a source-side range switch left a node floating at -40 C, diode clamps leaked at 125 C, and drain leakage of the large input pair at 125 C gave 1.2 mV of offset. Each was replaced: single narrow tail devices, drain-side switches, the transconductor's own output range as the clamp, and a longer lifted load with a dummy junction.
- Referencing the steering pair to the filtered input with the integrating capacitor to vss put about 27 % of the input signal into Is. The capacitor now returns to in.

## Operating point and transient failures in the benches

- Newton's method does not find the operating point of the whole filter from zero at most corners. Transient operating points were also tried (ngspice's optran); with a supply ramp they converge, but the result is the state at the end of the pseudo-transient and not a polished DC solution (41 mV apart between 100 us and 300 us at ss_cold, low range), so they cannot serve the offset bench. The benches therefore seed Newton with nodesets generated by tools/nodesets.py from power-up transients at each corner and range.
- A deck with a supply ramp stops with "timestep too small" at node in while the supply ramps through the input level, at some corners. Smaller time steps, trapezoidal integration, other tolerances and a capacitor at in did not remove it. The rows that depend on those runs are listed as open.

## Servo released too early at start-up

With the hold released as soon as bgood rose, the servo integrated the filter's own power-up transient, and its weakly biased pair was still settling once the tail boost went off. After en rose at tt in the high range out drifted to 18 mV below in and took 346 us to stay within 15 mV. With the input present before a 1 us supply ramp the integrating capacitor, which returns to in, started 1.3 V from its hold level, and out was still 110 mV to 140 mV off after 400 us.

Fix: the hold and the tail boost now last for a delay after bgood rises, made by about ib4/130 charging 120 fF, so about 25 us in the high range and four times that in the low range. Start-up is then 34 us to 197 us at the three corners (startup bench, signoff sim at tt, ss_cold and ff_hot), the slowest being tt in the low range with en rising.

## Alive check off centre

The alive check compared the bias core's reference current with the value that the ideal beta-multiplier formula gives, 1/(2 beta R) for V(nr). The formula leaves out the body effect of the K devices, whose source sits at node nr, so the ratio read 0.73 at tt and 0.80 at ss_cold, and the window of 0.5 to 1.5 sat off centre. A current at 0.6 of its value would still have passed at tt.

Fix: the expected current now comes from the core's own relation. A replica in `benches/scaffold.inc` carries the core's current (V(nr) across a copy of the 2000-square rppd, 2112 squares when this was written) through a unit device and, at a quarter of it, through a K device whose source is held at V(nr) with its bulk at ground. The ratio (V(nr) / (VGS(unit) - VGS(K)))^2 is 1 where the core's loop closes. It reads 1.028 at tt, 1.025 at ss_cold and 1.026 at ff_hot, the same in both ranges (`signoff sim signoff/orisrd.toml ac --corner tt --at range_hi=1`, and the same with `--corner ss_cold` and `--corner ff_hot` and `--at range_hi=0,1`). On the ideal filter of the bench tests (`tests/run`), whose stand-in bias closes the same loop on the same devices, it reads 1.000, and 0.374 and 2.82 at half and double the current.

## Scaffold of the testbenches

The benches ac, ratio, thd, noise, supply, function, step and standby now include `benches/scaffold.inc` and run the alive check from `benches/alive.ctl`. Each gave the same figure at tt in the high range as before (`signoff sim signoff/orisrd.toml BENCH --corner tt --at range_hi=1 -j 2`):

| Bench | Figure | Before | After |
|---|---|---|---|
| ac | f3db_hz | 93866 | 93866 |
| ac | gain_db | 0.0020001 | 0.0020001 |
| ac | passband_db | -0.2227 | -0.2227 |
| ratio | bw_ratio | 3.9659 | 3.9659 |
| thd | thd_dbc | -60.732 | -60.731 |
| noise | noise_uvrms | 765.56 | 765.56 |
| supply | idd_ua | 33.574 | 33.574 |
| function | selectivity_db | 68.034 | 68.034 |
| step | overshoot_pct | 9.3662, 11.708 | 9.3542, 11.704 |
| standby | idd_na | 4.1339 | 4.1339 |

The step figures moved by about 0.1 % of their value, which is time-step noise, because the 50 mV step now comes from a source of its own in series with the drive. Three failures were met on the way:

- ngspice's `source` loads the file as a new, empty circuit and makes it current. The alive check therefore ends with `remcirc`, which makes the bench's circuit current again.
- `source` also replaces the deck that `reset` and `alterparam` reload. The ratio bench, which resets between ranges, ran its second range on the empty deck and lost v(out). It now keeps the transient plot of each range and checks both after its last reset.
- The noise bench stopped with "no data saved for Noise analysis", because the scaffold saves the alive check's nodes and ngspice keeps no noise data while any node is saved. The bench runs its transient and alive check first and deletes the saves before `.noise`.

The ideal stand-in of the bias core settled near zero current at the operating point, because with the K devices' drains on their gates it has a second, subthreshold solution. It is seeded with a nodeset away from it.

## make sim exit status

`make sim RANGE=lo CORNER=ss_cold` ended with a make error although the filter worked, because `signoff sim` judges every row at every run it makes and the low-range run missed the high-range rows (f3db_hi). The target now runs `tools/sim.py`, which keeps signoff's output in the run folder, reads `spec/values.csv` and prints only the four figures. It fails when a figure is missing, when a value is not a finite number, when two rows of one figure disagree, or when a run reached its operating point by ngspice's transient fallback. It runs ac and thd at vin = 1.3 V alone, where the configuration would add 1.2 V and 1.5 V.

## Crossings

The specification's ranges allow process, temperature, supply and passives to fall together in ways that the three sign-off corners do not cover. `make crossings` runs the shortest bench of each block once in both ranges at the corners that `crossings/orisrd.toml` adds to the sign-off configuration. That file lies outside `signoff/`, so CI never runs it. The first four records below were made at the first four corners of the table; the last, Crossings of every process, supply and temperature, at all thirteen.

| Corner | Process | Temperature | Supply | Passives |
|---|---|---|---|---|
| ss_cold_bcs | ss | -40 C | 3.0 V | bcs |
| ss_cold_wcs | ss | -40 C | 3.0 V | wcs (the sign-off corner ss_cold) |
| ff_hot_3v0_wcs | ff | 125 C | 3.0 V | wcs |
| ff_hot_3v0_bcs | ff | 125 C | 3.0 V | bcs |
| tt_cold_3v0, tt_cold_3v6 | tt | -40 C | 3.0 V, 3.6 V | typical |
| tt_hot_3v0, tt_hot_3v6 | tt | 125 C | 3.0 V, 3.6 V | typical |
| ss_cold_3v6_wcs | ss | -40 C | 3.6 V | wcs |
| ss_hot_3v0_wcs, ss_hot_3v6_wcs | ss | 125 C | 3.0 V, 3.6 V | wcs |
| ff_cold_3v0_bcs, ff_cold_3v6_bcs | ff | -40 C | 3.0 V, 3.6 V | bcs |

Each corner has its own nodesets (`corner_id` in the configuration), from a power-up run of the filter at that corner (`make nodesets`), because a corner that pairs its supply with another temperature or process than the sign-off corners do otherwise started Newton's method from the wrong operating point (ff at -40 C and 3.6 V fell back on a transient).

The figures below come from one run of `make crossings JOBS=2`, which calls `signoff sim crossings/orisrd.toml BENCH --corner CORNER --at range_hi=0,1 --at vin=1.3 -j 2` for ac, thd, step, startup (with `--at supply_ramp=0`, en rising) and loops, and reads each run's log. They are from the schematic. The step overshoot is given for the rising and the falling step, and the loop overshoot for ls_mirror_n, ls_mirror_p, sqrt_cell and dc_servo in that order.

| Corner | Range | f-3dB | DC gain | THD | Step overshoot | Start-up | Loop overshoot |
|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 100 kHz | 116.95 kHz | +0.002 dB | -59.8 dBc | 9.9 %, 11.6 % | 183.6 us | 0.16 %, 0.17 %, 0.26 %, 0.99 % |
| ss_cold_bcs | 25 kHz | 30.14 kHz | +0.003 dB | -47.6 dBc | 9.6 %, 10.0 % | none (nan) | 0.16 %, 0.17 %, 0.26 %, 0.00 % |
| ss_cold_wcs | 100 kHz | 79.66 kHz | +0.002 dB | -58.0 dBc | 9.6 %, 11.5 % | 157.6 us | 0.15 %, 0.17 %, 0.23 %, -0.01 % |
| ss_cold_wcs | 25 kHz | 19.93 kHz | +0.003 dB | -47.2 dBc | 9.4 %, 10.1 % | 125.8 us | 0.15 %, 0.17 %, 0.23 %, -0.00 % |
| ff_hot_3v0_wcs | 100 kHz | 71.34 kHz | +0.012 dB | -52.8 dBc | 7.6 %, 11.5 % | 41.9 us | 0.18 %, 0.15 %, 0.27 %, 0.01 % |
| ff_hot_3v0_wcs | 25 kHz | 17.44 kHz | +0.036 dB | -39.0 dBc | 5.0 %, 9.3 % | 238.6 us | 0.18 %, 0.15 %, 0.27 %, 0.01 % |
| ff_hot_3v0_bcs | 100 kHz | 107.8 kHz | +0.009 dB | -60.1 dBc | 8.3 %, 11.6 % | 28.8 us | 0.16 %, 0.18 %, 0.32 %, -0.00 % |
| ff_hot_3v0_bcs | 25 kHz | 27.36 kHz | +0.027 dB | -49.9 dBc | 5.9 %, 8.9 % | 148.7 us | 0.16 %, 0.18 %, 0.32 %, 0.37 % |

Every run reached its operating point by Newton's method, and the filter was alive in each. Measured against the specification's limits, three cases miss:

- f-3dB at ff_hot_3v0_wcs is 71.3 kHz and 17.4 kHz, below 75 kHz and 18.75 kHz. This repeats the first cut's 71.5 kHz and 17.7 kHz, and with 117.0 kHz and 30.1 kHz at ss_cold_bcs the spread is still 1.64. f-3dB is being re-centred in the geometric middle of the window, so these figures are a first record.
- Start-up in the 25 kHz range at ss_cold_bcs gives no figure. Out is 15.2 mV from in at the end of the 400 us window, just outside the 15 mV band, so the bench prints nan.
- Start-up in the 25 kHz range at ff_hot_3v0_wcs takes 238.6 us, beyond 200 us.

THD in the 25 kHz range (-39.0 dBc at ff_hot_3v0_wcs) is outside the specification's row, which is for the 100 kHz range. The servo's loop overshoot reads a few hundredths of a per cent below zero at some crossings, because the servo loop shows no overshoot and its figure is the noise of the measurement. These misses stand as the `crossings` item of `signoff/pending`.

Two failures were met in building the runs. `signoff sim` refuses a parameter that a deck never uses, so startup, the only bench with `supply_ramp`, runs in a call of its own. A row of which one run gives no value (start-up at ss_cold_bcs in the 25 kHz range) leaves no line at all in `spec/values.csv`, not even for the runs that gave one, so `tools/crossings.py` reads each run's log for its figures instead.

### Crossings after the resize

The second record comes from one run of `make crossings JOBS=2` on the resized core with its lead resistors and the 1808-square bias resistor, with the core extracted, before the servo was sized again for the resized core (its start-up and loop figures therefore belong to the earlier servo). The loop overshoot lists ls_mirror_n, ls_mirror_p, sqrt_cell and the servo in its fast and slow modes.

| Corner | Range | f-3dB | THD | Step overshoot | Start-up | Loop overshoot |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 100 kHz | 120.7 kHz | -55.5 dBc | 9.2 %, 11.0 % | 66.7 us | 0.11 %, 0.14 %, 3.4 %, -0.37 %, 0 % |
| ss_cold_bcs | 25 kHz | 30.8 kHz | -43.8 dBc | 9.9 %, 10.8 % | 121.5 us | 0.11 %, 0.14 %, 3.7 %, -2.4 %, 0 % |
| ss_cold_wcs | 100 kHz | 78.5 kHz | -54.9 dBc | 7.1 %, 8.9 % | 103.8 us | 0.12 %, 0.14 %, 3.5 %, 35.9 %, 0 % |
| ss_cold_wcs | 25 kHz | 20.5 kHz | -42.2 dBc | 9.0 %, 9.9 % | 181.9 us | not alive |
| ff_hot_3v0_wcs | 100 kHz | 74.1 kHz | -63.6 dBc | 6.8 %, 9.4 % | 76.2 us | not alive |
| ff_hot_3v0_wcs | 25 kHz | 18.8 kHz | -50.9 dBc | 6.6 %, 8.9 % | 298.2 us | not alive |
| ff_hot_3v0_bcs | 100 kHz | 115.7 kHz | -65.5 dBc | 9.2 %, 11.7 % | 283.8 us | 0.08 %, 0.10 %, 4.3 %, -0.09 %, 0 % |
| ff_hot_3v0_bcs | 25 kHz | 28.9 kHz | -48.9 dBc | 7.8 %, 9.5 % | 280.9 us | not alive |

f-3dB now spans 74.1 kHz to 120.7 kHz and 18.8 kHz to 30.8 kHz over the four crossings, a spread of 1.63. Only the high range at ff_hot_3v0_wcs misses, by 1.2 %. The start-up of the earlier servo misses 200 us at ff_hot_3v0_bcs in both ranges and at ff_hot_3v0_wcs in the low range, and four loops runs print no figure ("not alive"), because their out does not follow the alive step within the window. These stand in the `crossings` item of `signoff/pending` until the crossings are run again with the present servo.

### Crossings with the present servo

The third record comes from one run of `make crossings JOBS=8` (10 minutes) on the present circuit: the extracted core, the servo with its sharpened freeze edges, the supply detector that trips near 2.8 V and the configuration's trtol of 1. The loop overshoot lists ls_mirror_n, ls_mirror_p, sqrt_cell and the servo in its fast and slow modes.

| Corner | Range | f-3dB | THD | Step overshoot | Start-up | Loop overshoot |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 100 kHz | 120.8 kHz | -57.8 dBc | 9.0 %, 10.8 % | 101.1 us | 0.02 %, 0.02 %, 2.7 %, 0 %, 0 % |
| ss_cold_bcs | 25 kHz | 30.8 kHz | -45.2 dBc | 9.8 %, 10.4 % | 123.4 us | 0.01 %, 0.02 %, 2.6 %, 0 %, 0 % |
| ss_cold_wcs | 100 kHz | 78.6 kHz | -57.7 dBc | 7.0 %, 8.7 % | 132.3 us | 0.02 %, 0.01 %, 2.4 %, 0 %, 0 % |
| ss_cold_wcs | 25 kHz | 20.5 kHz | -43.3 dBc | 8.9 %, 9.5 % | 160.0 us | 0.00 %, 0.02 %, 2.5 %, 0 %, 0 % |
| ff_hot_3v0_wcs | 100 kHz | 74.1 kHz | -71.4 dBc | 6.5 %, 9.2 % | 153.6 us | 0.02 %, 0.02 %, 3.2 %, 0 %, 0 % |
| ff_hot_3v0_wcs | 25 kHz | 18.8 kHz | -54.2 dBc | 6.5 %, 8.9 % | 156.3 us | 0.02 %, 0.03 %, 3.2 %, 0 %, 0 % |
| ff_hot_3v0_bcs | 100 kHz | 115.7 kHz | -71.2 dBc | 8.9 %, 11.5 % | 87.6 us | 0.01 %, 0.02 %, 3.4 %, 0 %, 0 % |
| ff_hot_3v0_bcs | 25 kHz | 28.9 kHz | -52.0 dBc | 7.6 %, 9.4 % | 145.1 us | 0.01 %, 0.02 %, 3.4 %, 0 %, 0 % |

Every run printed its figures. Start-up now lies within 200 us at every crossing, and every loop within 10 %. The core was not changed, so f-3dB is as before, and the high range at ff_hot_3v0_wcs still misses 75 kHz by 1.2 % (74.1 kHz). The supply detector trips at the 3.0 V supply itself at ss_cold_bcs and at 2.53 V at ff_hot_3v0_wcs (see Servo released below the path's supply), which the start-up bench, starting from en with the supply already up, does not show.

### Crossings with the state hold

The fourth record comes from one run of `make crossings JOBS=8` (9.5 minutes, 17 core-minutes) on commit 7c87eca: the state hold, the reworked servo, ngspice's default trtol. The loop overshoot lists ls_mirror_n, ls_mirror_p, sqrt_cell and the servo in its fast and slow modes.

| Corner | Range | f-3dB | THD | Step overshoot | Start-up | Loop overshoot |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 100 kHz | 120.6 kHz | -57.8 dBc | 9.0 %, 10.8 % | 67.8 us | 0.14 %, 0.27 %, 4.1 %, 0 %, 0 % |
| ss_cold_bcs | 25 kHz | 30.7 kHz | -45.1 dBc | 9.8 %, 10.4 % | 76.8 us | 0.16 %, 0.26 %, 3.8 %, 0 %, 0 % |
| ss_cold_wcs | 100 kHz | 78.4 kHz | -57.7 dBc | 6.9 %, 8.7 % | 82.2 us | 0.17 %, 0.25 %, 4.0 %, 0 %, 0 % |
| ss_cold_wcs | 25 kHz | 20.5 kHz | -43.3 dBc | 8.9 %, 9.5 % | 100.4 us | 0.15 %, 0.24 %, 4.1 %, 0.07 %, 0 % |
| ff_hot_3v0_wcs | 100 kHz | 74.0 kHz | -71.4 dBc | 6.5 %, 9.2 % | 64.9 us | 0 %, 0.05 %, 3.6 %, 0 %, 0 % |
| ff_hot_3v0_wcs | 25 kHz | 18.8 kHz | -54.2 dBc | 6.5 %, 8.8 % | 124.1 us | 0 %, 0.01 %, 2.5 %, 0 %, 0 % |
| ff_hot_3v0_bcs | 100 kHz | 115.5 kHz | -71.2 dBc | 8.9 %, 11.5 % | 56.1 us | 0.12 %, 0.25 %, 5.2 %, 0 %, 0 % |
| ff_hot_3v0_bcs | 25 kHz | 28.8 kHz | -52.0 dBc | 7.6 %, 9.3 % | 121.6 us | 0 %, 0.03 %, 3.7 %, 0 %, 0 % |

Every run printed its figures, and start-up is 56 us to 124 us at every crossing. f-3dB is as before, so the high range at ff_hot_3v0_wcs still misses 75 kHz (74.0 kHz), and the low range there sits 0.2 % above 18.75 kHz.

### Crossings with the quads

The fifth record comes from one run of `make crossings JOBS=3` on commit f68c8ba: the core drawn in quads with the 53 kOhm lead, V3 on `pole_cap` without a lead, and the I0 gate line switched slowly. It was made before the supply-rejection changes of the bias start and the servo pair, which do not touch the signal path.

| Corner | Range | f-3dB | THD | Step overshoot | Start-up | Loop overshoot |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 100 kHz | 124.4 kHz | -58.8 dBc | 11.4 %, 12.9 % | 68.4 us | 0.14 %, 0.23 %, 3.9 %, 0 %, 0 % |
| ss_cold_bcs | 25 kHz | 31.36 kHz | -45.2 dBc | 10.9 %, 11.4 % | 76.9 us | 0.15 %, 0.26 %, 3.8 %, 0 %, 0 % |
| ss_cold_wcs | 100 kHz | 83.3 kHz | -58.8 dBc | 9.9 %, 11.6 % | 82.2 us | 0.17 %, 0.25 %, 4.0 %, 0 %, 0 % |
| ss_cold_wcs | 25 kHz | 20.95 kHz | -43.4 dBc | 10.3 %, 10.9 % | 100.9 us | 0.17 %, 0.25 %, 4.0 %, 0.08 %, 0 % |
| ff_hot_3v0_wcs | 100 kHz | 77.9 kHz | -71.9 dBc | 9.1 %, 11.7 % | 65.0 us | 0.05 %, 0.25 %, 5.0 %, 0 %, 0 % |
| ff_hot_3v0_wcs | 25 kHz | 19.15 kHz | -56.0 dBc | 7.3 %, 9.9 % | 126.8 us | 0.16 %, 0.22 %, 4.9 %, 0 %, 0 % |
| ff_hot_3v0_bcs | 100 kHz | 118.2 kHz | -71.2 dBc | 10.7 %, 13.1 % | 56.4 us | 0.15 %, 0.23 %, 5.0 %, 0 %, 0 % |
| ff_hot_3v0_bcs | 25 kHz | 29.29 kHz | -56.2 dBc | 8.1 %, 10.0 % | 122.3 us | 0.15 %, 0.23 %, 5.0 %, 0 %, 0 % |

Every run printed its figures. V3 without its lead lifted f-3dB by about 5 %, so the high range at ff_hot_3v0_wcs now passes (77.9 kHz), while ss_cold_bcs comes within 0.5 % of 125 kHz in the high range and passes 31.25 kHz in the low range by 0.4 % (31.36 kHz). The spread over the four crossings is still 1.6, because f-3dB follows the rppd and MIM product and the temperature drift at fixed passives was not cut.

The band therefore sat about 1.2 % high against the window's geometric middle in both ranges. The bias resistor went from 1808 to 1830 squares (16 segments of 57.2 um), which lowers every gm, and so f-3dB, by that much in both ranges and leaves the ratio and Q alone. The extreme crossings then give 123.1 kHz and 31.01 kHz at ss_cold_bcs and 77.1 kHz and 18.90 kHz at ff_hot_3v0_wcs (`signoff sim crossings/orisrd.toml ac --corner ss_cold_bcs,ff_hot_3v0_wcs --at range_hi=0,1 --at vin=1.3`), inside the window, and the sign-off corners 82.4 kHz to 118.2 kHz and 20.70 kHz to 29.27 kHz (`signoff sim signoff/orisrd.toml ac --corner tt,ss_cold,ff_hot`, nodesets of the earlier resistor). The margins are under 1 % at both ends, so the drift itself is what is left to cut.

### Crossings of every process, supply and temperature

The sixth record comes from `make crossings` on the circuits of the f-3dB and supply change (section f-3dB over every crossing, and the supply current over the input range), with the core extracted. It was run in parts, `python3 tools/crossings.py --bench ac --jobs 8`, then thd, step and loops in four calls of four corners or fewer at `--jobs 2`, then startup in three such calls. f-3dB is given at 1.2 V, 1.3 V and 1.5 V input, the other figures at 1.3 V. The step overshoot is given for the rising and the falling step, and the loop overshoot for ls_mirror_n, ls_mirror_p, sqrt_cell and the servo in its fast and slow modes.

| Corner | Range | f-3dB (kHz) | THD (dBc) | Step overshoot (%) | Start-up (us) | Loop overshoot (%) |
|---|---|---|---|---|---|---|
| ss_cold_bcs | 100 kHz | 118.7 / 117.1 / 114.9 | -66.4 | 9.8, 11.5 | 60.1 | 0.09, 0.31, 4.6, 0, 0 |
| ss_cold_bcs | 25 kHz | 29.39 / 29.37 / 29.29 | -55.6 | 9.4, 9.9 | 68.6 | 0.08, 0.30, 4.9, 0, 0 |
| ss_cold_wcs | 100 kHz | 78.93 / 78.17 / 77.04 | -67.0 | 8.5, 10.3 | 70.7 | 0.09, 0.27, 4.7, 0, 0 |
| ss_cold_wcs | 25 kHz | 19.74 / 19.69 / 19.57 | -60.0 | 8.8, 9.4 | 87.3 | 0.11, 0.29, 4.5, 0, 0 |
| ff_hot_3v0_wcs | 100 kHz | 79.97 / 78.17 / 75.21 | -60.4 | 7.8, 10.3 | 52.9 | 0.11, 0.31, 5.4, 0, 0 |
| ff_hot_3v0_wcs | 25 kHz | 19.87 / 19.53 / 18.86 | -48.4 | 7.2, 9.0 | 110.6 | 0.10, 0.32, 5.6, 0, 0 |
| ff_hot_3v0_bcs | 100 kHz | 124.1 / 121.1 / 115.7 | -65.0 | 9.3, 11.7 | 46.8 | 0.01, 0.33, 3.2, 0, 0 |
| ff_hot_3v0_bcs | 25 kHz | 30.66 / 30.17 / 29.13 | -53.4 | 7.8, 9.3 | 115.1 | 0.09, 0.28, 5.9, 0, 0 |
| tt_cold_3v0 | 100 kHz | 96.17 / 95.33 / 94.52 | -68.7 | 8.9, 10.7 | 58.5 | 0.01, 0.08, 3.0, 0, 0 |
| tt_cold_3v0 | 25 kHz | 24.02 / 23.99 / 23.98 | -58.1 | 8.8, 9.5 | 74.7 | 0, 0.18, 3.4, 0, 0 |
| tt_cold_3v6 | 100 kHz | 96.54 / 95.87 / 95.25 | -67.3 | 9.1, 10.8 | 57.2 | none (timestep too small) |
| tt_cold_3v6 | 25 kHz | 24.14 / 24.14 / 24.20 | -58.7 | 9.3, 9.8 | 71.0 | 0.10, 0.29, 5.1, 0.06, 0 |
| tt_hot_3v0 | 100 kHz | 99.47 / 97.09 / 92.61 | -63.9 | 8.7, 11.0 | 55.0 | 0.01, 0.28, 5.7, 0, 0 |
| tt_hot_3v0 | 25 kHz | 24.70 / 24.29 / 23.40 | -51.0 | 7.8, 9.1 | 106.6 | 0.00, 0.30, 5.7, 0, 0 |
| tt_hot_3v6 | 100 kHz | 99.88 / 97.68 / 93.59 | -64.6 | 9.0, 11.1 | 44.8 | 0.10, 0.30, 5.7, 0, 0 |
| tt_hot_3v6 | 25 kHz | 24.80 / 24.45 / 23.72 | -51.8 | 8.4, 9.4 | 93.6 | 0.09, 0.29, 5.9, 0, 0 |
| ss_cold_3v6_wcs | 100 kHz | 79.28 / 78.57 / 77.68 | -66.4 | 8.7, 10.4 | 67.5 | 0.10, 0.28, 4.5, 0, 0 |
| ss_cold_3v6_wcs | 25 kHz | 19.85 / 19.81 / 19.75 | -61.1 | 9.3, 9.6 | 80.9 | 0.10, 0.28, 4.5, 0, 0 |
| ss_hot_3v0_wcs | 100 kHz | 81.55 / 79.41 / 75.80 | -61.9 | 8.2, 10.4 | 54.9 | 0.11, 0.30, 5.4, 0, 0 |
| ss_hot_3v0_wcs | 25 kHz | 20.32 / 19.94 / 19.19 | -48.8 | 7.8, 9.0 | 77.6 | 0.09, 0.28, 5.6, 0, 0 |
| ss_hot_3v6_wcs | 100 kHz | 81.87 / 79.90 / 76.58 | -62.9 | 8.5, 10.5 | 51.8 | 0.09, 0.27, 5.6, 0, 0 |
| ss_hot_3v6_wcs | 25 kHz | 20.41 / 20.07 / 19.45 | -49.4 | 8.3, 9.2 | 96.4 | 0.09, 0.28, 5.7, 0, 0 |
| ff_cold_3v0_bcs | 100 kHz | 119.7 / 118.8 / 118.1 | -68.7 | 9.5, 11.2 | 49.7 | 0.12, 0.29, 5.0, 0, 0 |
| ff_cold_3v0_bcs | 25 kHz | 29.85 / 29.88 / 30.01 | -55.7 | 8.9, 9.7 | 64.3 | 0.10, 0.28, 5.1, 0, 0 |
| ff_cold_3v6_bcs | 100 kHz | 120.2 / 119.6 / 119.0 | -66.4 | 9.8, 11.4 | none (transient fallback) | 0.12, 0.30, 5.0, 0, 0 |
| ff_cold_3v6_bcs | 25 kHz | 30.00 / 30.07 / 30.29 | -56.1 | 9.4, 10.0 | 62.3 | none (timestep too small) |

f-3dB lies in its window at every crossing and input level: 75.21 kHz (ff_hot_3v0_wcs, 1.5 V) to 124.1 kHz (ff_hot_3v0_bcs, 1.2 V) and 18.86 kHz to 30.66 kHz, with 0.3 % of margin at the low end of the high range and 0.6 % at its high end. Three runs gave no figure, and they stand as misses in the crossings item of `signoff/pending`:

- loops at tt_cold_3v6 in the 100 kHz range stopped with timestep too small at node xdut.xbias.vn, 3.06 us into its uic power-up. The bias overshoots there as it starts from zero with a 1 us supply ramp (vn reaches 3.26 V and nr 1.32 V against 1.6 V and 0.38 V settled, and the start node is coupled beyond the rails), and Newton's method failed on the edge with the configuration's chgtol of 1e-15. The same deck ran past 20 us with ngspice's default chgtol, with trtol = 1, or with a 20 ns largest step (copies of the run's deck, 20 us each); none of these is in the bench.
- loops at ff_cold_3v6_bcs in the 25 kHz range stopped with timestep too small at node in at 291 us, near the end of the servo's fast mode; not investigated further.
- startup at ff_cold_3v6_bcs in the 100 kHz range reached its operating point only by the transient fallback (its figure, 49.1 us, is not counted).

`signoff sim crossings/orisrd.toml rangechange --corner ff_hot_3v0_wcs,ss_cold_bcs,ff_cold_3v0_bcs,ss_hot_3v0_wcs -j 8` on the same circuits gave a settling of 4.5 to 7.8 time constants (7.8 at ff_hot_3v0_wcs, which read 27.5 before) and a largest state move of 47.3 mV at ss_cold_bcs, against 50 mV.

## Servo rework

The servo now judges overload from the filtered input alone, holds its correction through an overload on a held copy of the input (inh), runs a degenerated fast mode for a fixed time after each release, range edge and overload, and waits for a supply detector (vdd_detect) as well as bgood. The entries below are the failures met on the way. Every run named was made with `signoff sim signoff/orisrd.toml BENCH --corner CORNER --at range_hi=R`, with the options given.

### Timestep too small at node in

The 10 ms ramp stopped at 4.79 ms (vdd near 1.58 V) with "timestep too small ... trouble with node in" (ramp, tt, high range). The attempts at this failure, in order:

1. The three NMOS hold switches between vint and in conducted weakly while bgood was low. With the switches tied to vint instead of in the run went past 5 ms. The hold switches of the reworked servo tie vint to inh, which follows inf through a transmission gate. The ramp still stopped near an edge of the servo's own control (6.84 ms at tt in the high range, where vok rises, and 4.2 ms to 6.7 ms in three of six runs at the three corners).
2. Single runs completed with the first rppd segment of the servo's input low-pass replaced by an ideal resistor, and with a 1 pF MIM at in, but the capacitor did not carry over to the other corners and ranges (three of six runs failed), and neither did swapping the segment's terminals or tying its substrate terminal to in.
3. With the resized core the start-up from en at tt in the high range (startup, `--at supply_ramp=0`) stopped at 66.6 us, and it was used to find the device. The first rppd segment replaced by an ideal resistor completed the run (123.8 us), so did 2 pF of ideal capacitance at in and 10 pF of MIM at in, while `maxord=2` stopped at the same time. The kit's rppd is an r3_cmc device with a contact resistance of 35 ohm um / w (70 ohm here) in front of an internal node that carries the end's share of the body capacitance (about 11 fF), so that node has a time constant below 1 ps. Node in itself has almost no capacitance behind the 10 kOhm drive, so when the core's converter gate kicks it, ngspice has to follow in on that scale.
4. A 5.4 pF MIM at in, inside dc_servo, completed the high-range runs, but 2 of 8 runs of the offset bench at tt in the low range (`--at inject=0.1` and `0.14`) stopped at 120 us and 101 us. With the first segment ideal as well, the run still stopped (101.9 us), and with the MIM replaced by an ideal 5.4 pF capacitor it completed (159.9 us). The kit's MIM has 55 mOhm in series with its capacitance, which gives it the same kind of sub-ps internal node. The MIM was removed.
5. The benches now load in with 5 pF of ideal capacitance, the pin capacitance of the driver behind its 10 kOhm (its pole at 3.2 MHz is far above both bands). Every offset run at tt and ss_cold then completed (16 of 16, injected offsets of both signs in both ranges), but the power-up deck of the nodeset generator, with the same 5 pF, still stopped at 65 us at ff_hot in the low range. It completed with the first segment ideal, and with 50 pF at in.
6. An always-on pass gate (NMOS with its gate at vdd, PMOS with its gate at vss) between in and the first rppd segment, so that the rppd's contact node no longer touched in. The ff_hot power-up above then completed with 5 pF at in, but 2 of the 8 offset runs at tt (low range with +100 mV, high range with +140 mV injected) stopped at 101.9 us and 60.6 us, where the circuit without it had completed all 8. The pass gate was removed.

7. The start-up with a 1 us supply ramp at tt in the low range (startup, `--at supply_ramp=1`) stopped at 94.5 us with the 5 pF bench. It stopped at the same point or near it (81 us to 97 us) with the first rppd segment ideal, with 50 pF at in, with a long pass gate (20 um) in front of the rppd, and with each of `itl4=100`, `chgtol=1e-14`, `trtol=20` and `abstol=1e-11` added to the deck. With the segment ideal, the only kit device left on in is the gate of the core's input converter (xmc in sq_input), so the equations that break in that run belong to that PSP device, and the failures of the earlier runs may have moved with the rppd and the MIM rather than come from them.

In the 30 seeded runs at tt in the low range (offset, `--samples 30`), 17 stopped this way between 85 us and 123 us, that is 65 us to 103 us after en. The servo is still frozen then, and the path is in its own power-up overshoot, with the level-shift mirrors at their current limit and the input converter's drain swinging. That points at the converter as well.

The benches keep the driver's 5 pF at in. The nodeset generator, whose power-up only has to end in the right state, loads in with 50 pF, with which every corner completed. The row startup_slow_ramp stays open, and so do the rows whose runs stop the same way (see `signoff/pending`). The converter is a core cell, so the next step belongs to the core: the run above is the shortest case to start from.

The runs of every bench with this circuit are given under Sizing for the resized core and in `signoff/pending`.

### Offset bench on an operating point

With Newton seeded by nodesets, a seeded part whose servo has not settled in the pseudo-transient gives a wrong figure or none. The offset bench therefore ramps the supply in 1 us with en low, raises en at 20 us and averages out - in over 100 us (high range) or 200 us (low range) once the servo has settled. Its operating point is solved with the supply at zero, where every node sits at ground, so Newton's method needs no seed and cannot fall back to a transient operating point. The bench first used uic instead, which gave the same start from zero, but it also left the bench tests' stand-in bias in its zero-current state, since uic drops its nodeset, and the deck printed no figure on the ideal filter.

### Release during the path's own power-up

bgood rises about 10 us after en, and the path is not settled then: at tt in the high range out - in was -162 mV when the servo was released 20 us after en, and the fast mode integrated that transient into a -20 mV error which it then took about 150 us to remove (offset, tt, high range, nominal). With the resized core the path's own power-up is longer. out stays near ground for about 25 us after en, then overshoots in by about 1 V while the mirrors sit at their current limit, and comes back within tens of mV of in about 65 us after en at tt in the high range, 110 us in the low range and 160 us at ss_cold in the low range. A servo released inside that overshoot integrates it at the full fast tail current and then has to undo it (see Sizing for the resized core).

### Step at the end of the fast mode

As the fast tail current fades, the gate node tcd of the load mirror falls by about two nUT per e-fold of current, and the charge that it gives up is pulled out of vint by the mirror. With a fast to slow current ratio of 19 this moved out by +5 mV at the end of the fast mode, which then decayed at the slow rate (offset, tt, high range, nominal, from -0.9 mV to +4.1 mV). Doubling the slow tail (ratio 9) cut the step to +4.2 mV and brought the slow crossing near fc/135 at tt. A capacitor from the fast tail's switch node tcf to tout, meant to return that charge, did not help, because tcf follows the timer ramp through the whole fast mode and its current only moved the fast-mode level by -1.6 mV. It was removed. The step is left at about +4 mV at tt in both ranges, and it decays with the slow time constant (about 255 us high, 925 us low).

### Correction range

With the steering tail at ib2 the servo reached only 105 mV of a 120 mV path offset injected into V1 (offset, tt, high range, `--at inject=0.12`), because the steering pair was near full steer at 0.42 V. The steering tail was then raised to 1.6 ib2 with its pair lengthened to keep the same gm, and for the resized core to 2.4 ib2 (see below).

### Sizing for the resized core

The resized core has an uncorrected path offset of 34 mV sigma in the high range and 54 mV in the low range at tt (30 seeded samples, servo removed), so the servo must correct at least +-100 mV (high) and +-140 mV (low) at every corner, and a part at 3 sigma (100 mV high, 160 mV low) must come within 15 mV of in 200 us after en. The offset bench's `inject` parameter adds such an offset as a current into V1, scaled by the typical gm (1.88 uS high, 0.94 uS low). The attempts, each run with `signoff sim signoff/orisrd.toml offset --corner CORNER --at range_hi=R --at vin=1.3 --at inject=... --samples 0 --schematic`:

1. The first cut of the reworked servo (steering tail 1.6 ib2, fast tail 0.3 ib2, 90 um degeneration, 120 fF delay capacitor) corrected +-100 mV in the high range at tt, but took 225 us to 237 us for -100 mV at vin 1.2 V. In the low range, -140 mV left -11.6 mV at vin 1.2 V and took 678 us. The fast mode settled with a time constant near 75 us.
2. Steering tail 2.4 ib2, fast tail 0.6 ib2 and the degeneration halved to 45 um. Every injected offset was corrected to within +2.1 mV to +3.0 mV at tt, and the high range settled in 97 us to 152 us. The low range took 191 us to 243 us, because the servo was released 38 us after en, inside the path's overshoot, and drove vint 0.35 V the wrong way before it came back.
3. The delay capacitor four times larger (480 fF) alone gave 205 us for -140 mV in the low range at tt (162 us for -100 mV high). A faster fast mode alone (30 um degeneration, fast tail 0.9 ib2) gave 216 us. Both together gave 179 us and 148 us, and a delay capacitor six times larger with the faster mode gave 195 us.
4. The third set is the one kept. Every injected offset is corrected, and the figures are:

| Corner | Range | Injected | out - in | start_us |
|---|---|---|---|---|
| tt | 100 kHz | +100 mV, -100 mV | +3.2 mV, +3.0 mV | 128 us, 148 us |
| tt | 100 kHz | +140 mV, -140 mV | +3.2 mV, +2.8 mV | 122 us, 154 us |
| tt | 25 kHz | +100 mV, -100 mV | +3.7 mV, +3.6 mV | 160 us, 175 us |
| tt | 25 kHz | +140 mV, -140 mV | +3.8 mV, +3.5 mV | 166 us, 179 us |
| ss_cold | 100 kHz | +100 mV, -100 mV | +2.3 mV, +2.0 mV | 156 us, 177 us |
| ss_cold | 100 kHz | +140 mV, -140 mV | +2.2 mV, +1.6 mV | 144 us, 187 us |
| ss_cold | 25 kHz | +100 mV, -100 mV | +2.7 mV, +2.5 mV | 237 us, 222 us |
| ss_cold | 25 kHz | +140 mV, -140 mV | +2.4 mV, +2.3 mV | 245 us, 229 us |
| ff_hot | 100 kHz | +100 mV, -100 mV | +3.1 mV, +2.8 mV | 122 us, 134 us |
| ff_hot | 100 kHz | +140 mV, -140 mV | +3.2 mV, +2.7 mV | 119 us, 137 us |
| ff_hot | 25 kHz | +100 mV, -100 mV | +4.0 mV, +3.2 mV | 121 us, 137 us |
| ff_hot | 25 kHz | +140 mV, -140 mV | +4.1 mV, +3.1 mV | 124 us, 140 us |

A part at 3 sigma in the low range at tt (`--at inject=0.16,-0.16`) settles in 169 us and 181 us. 

At ss_cold in the low range the path's own overshoot lasts until about 160 us after en, past the end of the freeze (about 100 us after en there), so the servo still integrates part of it, and out comes within 15 mV only 222 us to 245 us after en. A freeze long enough to cover it would leave no time to settle within 200 us, so startup_seeded stays open at ss_cold in the low range.

The other rows of the servo were run with this sizing at the three corners (`signoff sim signoff/orisrd.toml BENCH --corner CORNER --samples 0 --schematic -j 2`, with `--at range_hi=0,1` and, for startup, `--at supply_ramp=0,1`, for dc_transfer the offset bench with `--at vin=1.2,1.5`). Runs that stopped with timestep too small at node in give no figure.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup, high range (en, ramp) | 139.6 us, 140.6 us | 165.6 us, 166.9 us | 129.0 us, 129.4 us |
| startup, low range (en, ramp) | 176.4 us, stopped | stopped, stopped | stopped, 134.0 us |
| dc_transfer, high range (1.2 V, 1.5 V) | +3.0 mV, +3.2 mV | +2.3 mV, +2.5 mV | +2.8 mV, +3.0 mV |
| dc_transfer, low range (1.2 V, 1.5 V) | +3.6 mV, +3.8 mV | stopped, stopped | +3.3 mV, +4.0 mV |
| overload_recovery, high range (low rail, high rail) | 41.3 us, 42.4 us | 25.0 us, 51.5 us | stopped |
| overload_recovery, low range | stopped | stopped | stopped |
| servo fast mode in loops, high range | -0.06 % | -0.03 % | 57 % |
| servo fast mode in loops, low range | -0.006 % | stopped | 3.8 % |
| range_change_settle (largest) | stopped | 22.3 tau | 19.3 tau |

The servo's figure in the loops bench at ff_hot in the high range is not an overshoot of the loop. The fast mode ends about 240 us after power-up there, and the window of the bench (150 us to 270 us) takes in the step at the end of the fast mode (+6 mV), which the bench reads against the step's own 21 mV. The range change misses because the freeze after each range edge is now as long as after power-up (40 us high, 80 us low), and the step that the 2:1 steering leaves in out at the edge stays for that time. A freeze that is long only after power-up, and a longer fast-mode timer, are the next steps for these two rows.

## Scaffold of the servo's testbenches

The benches offset, startup, loops, recovery, ramp, rangechange and pulse now include `benches/scaffold.inc` and run the alive check of `benches/alive.ctl`, like the others. Each was run at tt with its earlier deck and with the scaffold deck on the same circuit (the resized servo, with 5 pF at in in both decks), with `signoff sim signoff/orisrd.toml BENCH --corner tt --samples 0 --schematic` and the options in the table:

| Bench | Options | Figure | Earlier deck | Scaffold deck |
|---|---|---|---|---|
| offset | `--at range_hi=1 --at vin=1.3` | offset_mv | 3.0843 | 3.0848 |
| offset | `--at range_hi=1 --at vin=1.3` | start_us | 137.53 | 137.54 |
| startup | `--at range_hi=1 --at supply_ramp=0,1` | start_us | 139.57, 140.58 | 139.57, 140.58 |
| loops | `--at range_hi=0` | overshoot_pct | 0.121, 0.154, 4.036, -0.006, 0 | 0.121, 0.153, 4.046, -0.006, 0 |
| pulse | | mean_error_mv | -2.484 | -2.484 |
| recovery | `--at range_hi=1` | recover_us | stopped at 1.43 ms | 41.3, 42.4 |
| rangechange | | state_step_mv, settle_tau | 38.8 to 85.6, 6.3 to 17.8 | stopped at 300.7 us |

The alive ratio of the offset bench reads 1.026 with the scaffold's replica, where the earlier formula gave 0.717. The recovery and rangechange decks stopped with timestep too small at node in, each in one of the two forms, which is the failure described under Timestep too small at node in, and not a difference of the decks. The ramp bench was not compared, because its runs stop the same way. Three changes were needed on the way:

- The offset deck gave no figure on the ideal filter of the bench tests, because uic dropped the nodeset of its stand-in bias. It now solves its operating point with the supply at zero instead.
- The scaffold sets range_hi and vin after the deck's own parameters, so the pulse and rangechange decks set range_hi=0 (and vin=1.2 V) after the include.
- The loops deck steps the servo at 150 us in both ranges and reads the high range 120 us later, because with the longer freeze the fast mode of the high range begins to fade near 290 us, and a window across the fade read the step at the end of the fast mode as 35 % of overshoot.

## Layout of srd_biquad

The core is drawn by `layout/srd_biquad.py` from the kit's PCells (`make gds`, picture in `doc/srd_biquad.png` by `make picture`). Every device is placed in rows, each row with a channel of Metal2 tracks above it, one track per net, and a Metal1 stub from each terminal up to its net's track. The groups stand one above the other, from the bottom: the converters, the level-shift mirrors, the three square-root cells, the node sinks, then the state capacitors' switches, keepers and lead resistors, with both state capacitors on top. The compensation capacitors of each group sit in a row directly above it. The script reads every device's w, l and count from `cells/*.spice` and `netlist/srd_biquad.spice`, and takes its pitches from the PCells' outlines, so a resize redraws without an edit.

Matched units stand in two-dimensional common-centroid arrays, with dummies at the ends of the rows.

| Group | Arrangement |
|---|---|
| Copies of each square-root cell (c node) | two rows of six between dummies, where the 2 Iy copies (YB, YC) form a quad ABBA over BAAB around a 2 by 2 quad of the Iy diode (MC) and the Iy copy (YA) |
| Units of each PMOS level-shift mirror | a 2 by 2 quad, with the input and the first output on one diagonal and the other two outputs on the other, the three quads side by side in one pair of rows |
| 2 Ib sources and sinks of the PMOS mirrors | one 2 by 3 array each, ABC over CBA |
| Mirror pairs of both NMOS sinks | one quad, xn1.xm1 and xn2.xm1 over xn2.xm2 and xn1.xm2 |
| 2 Ib sinks of the NMOS sinks | one quad, AB over BA |
| 2 Ib sources of the NMOS sinks | one column per sink, drains facing each other next to the pairs' gates |
| Converters | one row between dummies |

A single unit cannot share a centroid with another single unit, so the input and each output of a mirror differ by the gradient across one diagonal of its quad, not more.

A net that reaches several rows and is no port is joined by a Metal3 strap inside the rows. The script places each strap where it lengthens the tracks least, at least 0.6 um from every terminal of the channels in which it takes a via, so that its via never faces another net's via on the neighbouring track. Ports and the nets with a Metal4 track (the capacitors' bottom plates and the state capacitors' top plates) run left to a Metal3 column on the spine, where the ports are labelled. The compensation capacitors of the square-root cells and of both kinds of mirror are taken straight down in TopMetal1 to a via stack on their net's nearest track, and each da port is labelled on its via stack. The mirrors' gate nodes and the c nodes keep a free track on either side in every channel, and so do V1, V2 and the state capacitors' plates and idle nodes. The spine ends on the left with in, vn1, V1, vss and V2, so that vss stands between the two states and no column that follows vdd runs beside either of them.

The four rppd segments of each state capacitor stand side by side in a row of their own, joined at alternate ends in Metal1, so both ends of the chain come out at the top. Each square-root cell keeps every device on its da node (MA, MB, both MD units and the enable switch) in one row above its copies, and its da node never reaches a strap or the spine.

The following failures were met while it was drawn.

- The pmosHV and nmosHV PCells draw no gate contact. The script extends the poly above the channel and places the contact 0.14 um clear of Activ (Cnt.e).
- ntap1 draws nBuLay around its Activ. Wells of different nets (the followers' wells on their own sources) are therefore kept 3.0 um apart, which covers NW.b1, NBL.c and NBL.d.
- A Metal3 column with a single via failed M3.d (minimum area). Every column is now at least 0.6 um long.
- A TopMetal1 strip placed at a fixed 0.11 um inside the MIM failed TM1.a, because the cmim PCell's TopMetal1 plate lies 0.11 um inside the MIM at 4 um, 0.48 um inside at 37.5 um and 0.05 um outside at 44 um. The strip is now aligned with the plate that the placed PCell drew.
- With the core extracted, every bench stopped with ".nodeset syntax error". ngspice stops on a `.nodeset` whose value is an expression and whose node does not exist, and extraction renames the core's inner nodes (`xbq.xsu.c` becomes `xbq.xsu_c`). The nodeset generator now leaves those nodes out, and writes `benches/nodeset_biquad.inc` for the section bench.
- The first floorplan raised Q of the section from about 1.07 (schematic, in the filter) to 1.58 at tt in the low range, with f0 down from 22.1 kHz to 19.6 kHz. Removing the wiring capacitance of single node groups from the extracted netlist showed the cause: about 230 fF of wiring on each cell's da node (i0u, i0v1, i0v2) against its own 50 fF compensation capacitor, which slows the MA-MB loop. Moving the square-root cells' rows and their capacitors next to each other cut it to 130 fF to 190 fF. The long Metal2 tracks to the spine still carry most of it.
- With the groups redrawn as quads, the keepers' PMOS row failed LU.a. A tie was placed only where the last one lay more than 12 um back, so a 34 um bias unit could begin 12 um after a tie and end 46 um after it. A tie now goes in before every device whose far end would lie more than 19 um from the last tie, and after every device longer than that.
- Two ties side by side, after one bias unit and before the next, failed NBL.b, because their nBuLay shapes left a notch. A tie is no longer placed next to another.
- The first cut of the quads gave 61 fF on each c node and 58 fF to 62 fF on the sinks' gate nodes. Most of it was coupling to the neighbouring tracks (33 fF to vdd and 16 fF to v1 on xsu_c). A free track on either side of those nets took the c nodes to 39 fF. The sinks' output cascodes, 10 um tall, then moved out of the row of their feedback devices, which shortened the gate straps and took the sinks' gate nodes to 51 fF.

## Wiring of the shared nodes

The table gives the wiring capacitance of each mirror gate node and c node, summed over every extracted capacitor that touches the net (`make wiring`, which runs `make layout` and `tools/wiring.py`), against a limit of 60 fF. The left column comes from the one-dimensional runs of commit 488e35b, the right one from the quads of commit 059d8fa. The da, g and state nodes are given for comparison.

| Net | Drawn capacitor on the net | One-dimensional runs | Quads |
|---|---|---|---|
| xpu_g, xp1_g, xp2_g | 24 fF | 153.2 fF, 172.9 fF, 178.4 fF | 17.6 fF, 19.0 fF, 19.4 fF |
| xn1_g, xn2_g | 340 fF | 279.1 fF, 228.1 fF | 51.0 fF, 50.9 fF |
| xsu_c, xs1_c, xs2_c | | 184.9 fF, 204.3 fF, 211.7 fF | 39.3 fF, 39.4 fF, 39.7 fF |
| c1, c2 | | 9.4 fF, 8.9 fF | 10.8 fF, 12.6 fF |
| i0u, i0v1, i0v2 (da) | 50 fF | 18.0 fF, 19.3 fF, 19.6 fF | 13.7 fF, 13.7 fF, 13.8 fF |
| gu, g1, g2 | | 53.9 fF, 78.0 fF, 81.6 fF | 11.3 fF, 14.7 fF, 18.7 fF |
| v1, v2 | 2.90 pF behind the lead resistor | 137.7 fF, 140.4 fF | 135.3 fF, 154.1 fF |

The wiring was the excess phase that the 94 kOhm lead resistors cancelled, so with the quads the leads over-compensate and the section Q falls. The model bench gives the figures below (`signoff sim signoff/orisrd.toml model --corner tt,ss_cold,ff_hot -j 2`, core extracted, with the one-dimensional runs at commit 488e35b and with the quads at commit decf7f1 and its nodesets), together with f-3dB of the transistors.

| Corner | Range | Q, runs | Q, quads | f-3dB, runs | f-3dB, quads |
|---|---|---|---|---|---|
| tt | 100 kHz | 0.987 | 0.826 | 95.27 kHz | 89.64 kHz |
| ss_cold | 100 kHz | 0.914 | 0.783 | 78.97 kHz | 75.02 kHz |
| ff_hot | 100 kHz | 1.100 | 0.879 | 117.44 kHz | 108.88 kHz |
| tt | 25 kHz | 0.976 | 0.915 | 24.40 kHz | 24.26 kHz |
| ss_cold | 25 kHz | 0.957 | 0.905 | 20.53 kHz | 20.44 kHz |
| ff_hot | 25 kHz | 0.990 | 0.915 | 29.24 kHz | 28.99 kHz |

The spread of Q over the corners fell from 0.19 to 0.10 in the 100 kHz range and from 0.03 to 0.01 in the 25 kHz range, but every corner now lies below 0.95. The ac bench at tt (`signoff sim signoff/orisrd.toml ac --corner tt`) gives f-3dB of 88.93 kHz and 24.16 kHz, against 94.62 kHz and 24.31 kHz with the runs. With the 94 kOhm leads the model's f-3dB misses the transistors' by -6.0 % at ss_cold in the 100 kHz range, against the 5 % of the model_f3db row. The ac bench there (`signoff sim signoff/orisrd.toml ac --corner ss_cold --at range_hi=1`) gives 74.44 kHz at 1.3 V and 73.63 kHz at 1.2 V, below the 75 kHz of f3db_hi and f3db_hi_input_range. The lead resistor must therefore be resized for the quads before they go into the sign-off of the filter (next entry).

## Lead resistor for the quads

The quads took most of the excess phase out of the section's loops, so the lead resistor of every state capacitor went from four rppd segments of 45 um to four of 26 um. The chain measures 53.4 kOhm at tt and 27 C, against 92.0 kOhm for the 45 um segments (an operating point of the chain alone with the kit's rppd). The state capacitors' plates and idle nodes lost about 0.1 pF of wiring each with the quads (`tools/wiring.py` on the extractions of commits 488e35b and 36db1f2: 214 fF and 247 fF on the plates became 114 fF and 116 fF, 229 fF and 238 fF on the idle nodes became 128 fF and 141 fF). The fixed capacitor went from 44 um to 44.7 um square (2.91 pF to 3.00 pF), which puts that wiring back. The switched capacitor went from 39 um to 40.5 um square (2.47 pF), which puts back the idle node's wiring and centres f-3dB in the low range. Note that a larger switched capacitor lowers f-3dB in the low range only, so it raises the bandwidth ratio. The lead's phase at fc is set by gm R alone, so neither capacitor moves it.

The state_cap cell is shared with V3, so V3's lead and capacitors changed too. Its pole (model bench, `pole_hz`) moved from 98.2 kHz, 82.4 kHz and 120.6 kHz to 101.0 kHz, 84.8 kHz and 124.3 kHz in the high range, and from 25.9 kHz, 21.7 kHz and 31.5 kHz to 25.4 kHz, 21.3 kHz and 30.8 kHz in the low range (tt, ss_cold, ff_hot, the run at commit decf7f1 of the previous entry against the final run below). Every row of the benches below holds with it.

Each value tried is given below. Every run is `signoff sim signoff/orisrd.toml model --corner tt,ss_cold,ff_hot -j 2` for Q and `signoff sim signoff/orisrd.toml ac ratio --corner tt,ss_cold,ff_hot -j 2` for f-3dB (at 1.3 V) and the bandwidth ratio, with the core extracted. The first row's Q is the run at commit decf7f1 of the previous entry, and its f-3dB and ratio come from the ratio bench at commit 36db1f2. Tries 1 to 3 were made on commit 36db1f2 with only `cells/state_cap.spice` changed as listed, and try 4 is commit 7c8ce18.

| Try | Lead | Fixed, switched capacitor | Corner | Q, 100 kHz | Q, 25 kHz | f-3dB, 100 kHz | f-3dB, 25 kHz | Ratio |
|---|---|---|---|---|---|---|---|---|
| 0 | 4 x 45 um, 92.0 kOhm | 44 um, 39 um | tt | 0.826 | 0.915 | 88.93 kHz | 24.16 kHz | 3.68 |
| | | | ss_cold | 0.783 | 0.905 | 74.44 kHz | 20.36 kHz | 3.66 |
| | | | ff_hot | 0.879 | 0.915 | 108.01 kHz | 28.86 kHz | 3.74 |
| 1 | 4 x 19.5 um, 40.2 kOhm | 44 um, 39 um | tt | 1.070 | 1.028 | 102.46 kHz | 25.93 kHz | 3.95 |
| | | | ss_cold | 1.029 | 1.019 | 86.05 kHz | 21.86 kHz | 3.94 |
| | | | ff_hot | 1.123 | 1.027 | 123.79 kHz | 30.98 kHz | 4.00 |
| 2 | 4 x 25.3 um, 52.0 kOhm | 44.7 um, 39 um | tt | 1.003 | 0.999 | 95.64 kHz | 25.04 kHz | 3.82 |
| | | | ss_cold | 0.963 | 0.990 | 80.27 kHz | 21.10 kHz | 3.80 |
| | | | ff_hot | 1.053 | 0.998 | 115.66 kHz | 29.90 kHz | 3.87 |
| 3 | 4 x 26 um, 53.4 kOhm | 44.7 um, 39 um | tt | 0.996 | 0.996 | 95.27 kHz | 24.99 kHz | 3.81 |
| | | | ss_cold | 0.956 | 0.987 | 79.95 kHz | 21.06 kHz | 3.80 |
| | | | ff_hot | 1.046 | 0.995 | 115.23 kHz | 29.84 kHz | 3.86 |
| 4 | 4 x 26 um, 53.4 kOhm | 44.7 um, 40.5 um | tt | 0.995 | 0.992 | 95.21 kHz | 24.11 kHz | 3.95 |
| | | | ss_cold | 0.956 | 0.983 | 79.91 kHz | 20.33 kHz | 3.93 |
| | | | ff_hot | 1.046 | 0.991 | 115.15 kHz | 28.79 kHz | 4.00 |

Try 1 took the first-order estimate of about 40 kOhm and overshot, with Q up to 1.12 at ff_hot and f-3dB of 123.8 kHz and 31.0 kHz there. Taking 1/Q as linear in the lead between tries 0 and 1 gave a window of about 53 kOhm to 54 kOhm for the 100 kHz range, where ss_cold bounds Q from below and ff_hot from above. The 25 kHz range has a wide window (about 50 kOhm to 70 kOhm), because its lead and its excess phase are both about half as large. Try 2 also took the fixed capacitor to 3.0 pF, which lowers fc and so the excess phase, and left ff_hot at 1.053. Try 3 met the window. Try 4 kept its lead and centred f-3dB of the low range with the switched capacitor.

The lead of try 4 was kept until the spine was redrawn for supply rejection, which raised Q by about 0.01 at every corner and took the lead to 27 um segments (Supply rejection of the drawn core). In the 100 kHz range Q spreads by 0.090 over the corners against the window's 0.10, because the loops' excess phase grows from ss_cold to ff_hot while the lead's phase stays fixed. The lead sits at the middle of that spread, so it cannot be moved by more than about 1 kOhm either way.

The final run with the nodesets regenerated for this netlist (`signoff sim signoff/orisrd.toml ac ratio step thd model --corner tt,ss_cold,ff_hot -j 2`, commit ace18c7) repeats try 4 and gives every row of the ac, ratio, step, thd and model benches as met. The stretch rows f3db_hi_stretch and f3db_lo_stretch are missed at ss_cold and ff_hot, as they were with the 94 kOhm leads.

| Row | Limit | Least | Greatest |
|---|---|---|---|
| f3db_hi | 75 kHz to 125 kHz | 79.91 kHz (ss_cold) | 115.15 kHz (ff_hot) |
| f3db_lo | 18.75 kHz to 31.25 kHz | 20.33 kHz (ss_cold) | 28.79 kHz (ff_hot) |
| f3db_hi_input_range | 75 kHz to 125 kHz | 78.84 kHz (ss_cold, 1.2 V) | 115.88 kHz |
| f3db_lo_input_range | 18.75 kHz to 31.25 kHz | 19.82 kHz (ss_cold, 1.2 V) | 29.29 kHz |
| bw_ratio | 3.6 to 4.4 | 3.93 (ss_cold) | 4.00 (ff_hot) |
| dc_gain | -1.5 dB to +0.5 dB | +0.002 dB | +0.026 dB (ff_hot, 25 kHz) |
| passband_gain | -0.3 dB to +0.3 dB | -0.21 dB (ff_hot, 100 kHz) | +0.03 dB |
| thd, thd_input_range | -30 dBc | -73.3 dBc | -57.7 dBc (ss_cold, 1.2 V) |
| step_overshoot | 15 % | 8.2 % | 11.6 % (ff_hot, 100 kHz) |
| section_q | 0.95 to 1.05 | 0.956 (ss_cold, 100 kHz) | 1.046 (ff_hot, 100 kHz) |
| model_f3db | -5 % to +5 % | -0.22 % (ss_cold, 100 kHz) | +0.18 % |
| model_f3db_lo_window | 18.75 kHz to 31.25 kHz | 20.40 kHz | 28.92 kHz |

The core's own sign-off (`signoff run signoff/srd_biquad.toml -j 2`, commit 7c8ce18) ends SIGNOFF PASS with its planted fault caught, and its section bench gives f0 of 82.2 kHz, 94.6 kHz and 109.1 kHz at ss_cold, tt and ff_hot. The stopband, supply rejection, noise, offset and start-up benches were not run with the new lead.

## Path offset of the first cut

With the servo taken out, the first cut's path offset at tt was 54 mV sigma in the high range and 89 mV in the low range (30 seeded samples, the operating-point offset bench of the first cut in a copy without the servo instance). Leaving mismatch on in one block at a time (the kit's `mm_ok=0` on every other device) gave, in the low range at tt, sqrt_cell 46 mV, ls_mirror_p 50 mV, ls_mirror_n 38 mV, ls_bias 30 mV, i0_mirror 18 mV and sq_input 7 mV.

The low range is worse because the converter current does not scale with the range. A term's DC is cancelled by copies of Ix (about 0.7 uA at 1.3 V and tt) and of 2Iy, so an absolute error in a copy reaches the input divided by gm, which halves in the low range. In the square-root cell the four loop devices' VT mismatch and the ratio error of the 2Iy copies against the Iy diode each gave about 40 mV. In the PMOS level-shift mirrors the outputs o1 and o2 of the V2 mirror, which feed the cell and node V1, differ by about 2.7 % of 0.35 uA. Three attempts were made to bring sigma to 20 mV:

1. Every signal-path device at nine times its area and the same overdrive (sqrt_cell units 1.5u by 9u, ls_mirror_p 3u by 6u, ls_mirror_n 12u by 16u, bias units 2u by 16u, i0_mirror 1.4u by 20u). Sigma fell to 25 mV and 41 mV (tt, high and low range), but the excess phase of the slower loops lifted f-3dB at tt from 93.9 kHz to 121.5 kHz and the step overshoot to 28 %.
2. The excess phase cancelled by a phase-lead resistor in series with each state capacitor (next entry), with the devices of attempt 1 and mirrors up to 16u by 24u. Sigma was 36 mV at tt in the low range (60 samples), and 20 mV to 34 mV for still larger square-root units, which made the state nodes unstable once the lead resistor was large enough. The lead resistor cancels the excess phase at one corner only, because the loops' poles follow the gate capacitance and the mobility while fc follows rppd and cmim. The step overshoot reached 18 % to 20 % at ff_hot, and f-3dB spread by a factor of 1.62 from ss_cold to ff_hot against the window's 1.67.
3. Kept: longer devices at a moderate area, where the overdrive rises with the length and the speed falls less than with the area (sqrt_cell units 1u by 6u, ls_mirror_p 2u by 4u, ls_mirror_n 12u by 12u, bias units 4u by 32u, i0_mirror 2u by 30u), with a lead resistor (46 kOhm then, 94 kOhm once the core was drawn). Sigma is 34 mV (high range) and 54 mV (low range) at tt, with f-3dB spread by 1.45 over the corners and step overshoot of 8 % to 11 %.

The path-offset budget of 20 mV is therefore not met. The servo's correction range is sized for the measured spread instead, and the states stay displaced by up to about 4 sigma, which the current limit of the next entries but one allows for. `make path_offset` repeats the measurement at every corner and range with the present offset bench (a transient start-up from en) in a copy without the servo.

### Path offset of the resized core

One run of `make path_offset JOBS=2` (schematic, servo taken out of a copy, 30 seeded samples, transient start-up from en, before the lead resistor went to 94 kOhm and the bias resistor to 1808 squares) gave:

| Corner | Range | Mean | Sigma | Least | Greatest | Samples valued |
|---|---|---|---|---|---|---|
| tt | 100 kHz | +2.1 mV | 28.9 mV | -59.0 mV | +54.5 mV | 30 |
| tt | 25 kHz | +6.0 mV | 48.4 mV | -87.2 mV | +110.9 mV | 29 |
| ss_cold | 100 kHz | +6.8 mV | 29.3 mV | -53.3 mV | +62.3 mV | 30 |
| ss_cold | 25 kHz | +23.8 mV | 47.1 mV | -40.5 mV | +127.9 mV | 13 |
| ff_hot | 100 kHz | -6.0 mV | 27.8 mV | -65.8 mV | +47.2 mV | 30 |
| ff_hot | 25 kHz | -5.8 mV | 43.2 mV | -94.4 mV | +82.5 mV | 30 |

The runs without a figure stopped with "timestep too small" at node in, so the failure is not the servo's. In the first of them (tt, 25 kHz range, sample 14) V1 and V2 rise to about 2.96 V during the path's power-up and fall back, and ngspice stops at 75.6 us while V1 falls through 2.2 V. Raising trtol to 20 let that run complete, but not the 10 ms ramp, and itl4 = 100, chgtol of 1e-14 and 1e-15, rshunt of 1e10, abstol of 1e-12 and 50 pF at in did not help. Holding the states at the input until the bias is up, so that power-up does not drive them towards vdd, is the next step.

## Phase lead on the state capacitors

Each state capacitor sits behind a lead resistor of rppd (four segments in state_cap), so that the state node carries the capacitor voltage plus the resistor's drop. With the one-dimensional runs it was 94 kOhm, and its zero, near 580 kHz in the high range and 290 kHz in the low range, added phase lead at fc that cancelled the excess phase of the mirrors and the square-root cells and of their wiring. The quads need 53.4 kOhm (Lead resistor for the quads). Without the lead the resized core lifts f-3dB by up to 20 % (ls_mirror_n pair at 16u by 24u, tt) and the step overshoot to 13 % to 15 %. The zero follows the same rppd and cmim as fc, so it tracks the passives' corners. A resistor of 104 kOhm with square-root units of 2.5u by 15u made the whole filter oscillate, because the node then has only the loops' own capacitance at high frequency.

## Bias resistor, lead resistor and switched capacitor after the resize

The resized core gave f-3dB of 76.5, 91.6 and 110.8 kHz (high range) and 19.9, 23.7 and 28.4 kHz (low range) at ss_cold, tt and ff_hot, and a bandwidth ratio of 3.85 to 3.90 (`signoff sim signoff/orisrd.toml ac ratio --corner C --at range_hi=0,1 --at vin=1.3 --schematic` with schematic nodesets). With the core extracted the wiring added 4.5 to 7.2 points of step overshoot in the high range (15.6 % at tt and 18.3 % at ff_hot with a 46 kOhm lead resistor). The lead resistor went to 94 kOhm (four 45 um segments), which brings the extracted overshoot to 8 % to 12 % and lowers f-3dB, and the bias resistor from 2112 to 1808 squares, which centres f-3dB between ss_cold and ff_hot again. The switched capacitor went from 37.5 um to 39 um square for a ratio near 4.0. With the core extracted (`signoff sim signoff/orisrd.toml ac step ratio thd --corner C --at range_hi=0,1 -j 2`, no run with a fallback operating point):

| Corner | f-3dB, high range (1.2 / 1.3 / 1.5 V) | f-3dB, low range (1.2 / 1.3 / 1.5 V) | Ratio | Step overshoot, high / low | THD, high range |
|---|---|---|---|---|---|
| ss_cold | 78.4 / 78.5 / 79.4 kHz | 20.1 / 20.5 / 21.8 kHz | 3.83 | 8.9 % / 9.9 % | -54.9 dBc |
| tt | 95.6 / 94.7 / 94.6 kHz | 24.1 / 24.4 / 25.4 kHz | 3.89 | 9.9 % / 10.1 % | -58.1 dBc |
| ff_hot | 118.8 / 116.9 / 114.5 kHz | 29.1 / 29.2 / 29.6 kHz | 4.00 | 11.8 % / 9.9 % | -63.7 dBc |

## Alive replica and the operating point at ss_cold

With 1888 squares in the bias resistor every op-based bench fell back to a transient operating point at ss_cold, while the same filter without the benches' alive replica converged. The replica's two diode-connected devices are fed by current-controlled sources, and Newton found no start for them. They now have nodesets of their own in the scaffold.

## Current limit of the PMOS mirrors

At 1.5 V and ss_cold the converter draws 1.07 uA, and the clamp on the mirror's gate node already took 43 nA of it, so f-3dB fell to 63.1 kHz and 16.7 kHz and THD to -32.7 dBc in the high range (ac and thd benches, `--corner ss_cold --at vin=1.5 --schematic`). The limit's replica (xp5 in ls_bias) was meant to carry Ib, but its sink and the clamp replica's source were one bias unit each, so it carried only their difference and the limit sat near 1.5 uA. The sink is now two units, so xp5 carries Ib, and xp5 is 0.45 um wide. ls_mirror_p alone with a 0.5 uA bias reference then limits at 2.4 uA (ss_cold), 2.7 uA (tt) and 2.8 uA (ff_hot), above the 1.7 uA that a 1.5 V input needs with V1 displaced by 4 sigma of the path offset, and below the fold-back near 3.4 uA. f-3dB at 1.5 V and ss_cold became 81.5 kHz and 21.4 kHz. Start-up from a 1 us supply ramp and recovery from both rails with the input at 1.5 V, at ff, 125 C and 3.0 V with either passive corner (crossing configuration), showed no second state: out followed the 20 mV check step in all eight runs, with start-up of 94 us to 353 us and recovery of 60 us to 199 us.

## Nodesets of the drawn core

With the core's inner nodes left out of the nodesets (because extraction renames them), Newton's method failed at ss_cold in the high range and the ac bench printed no figure. The generator now writes those nodes under the names that the extraction gives them (xbq.xsu.c becomes xbq.xsu_c), since the sign-off simulates the core extracted. `NODESET_VIEW=schematic make nodesets` writes the schematic's names for runs with `--schematic`.

- After the resize, the bias units are 34 um wide, longer than half of LU.a's 20 um, so the last device of a row could not reach a tie. Every row now ends with a tie.
- With the spine on the right of the 300 um wide bias rows, the da nodes carried about 330 fF of wiring, the mirrors' gate nodes about 340 fF and the c nodes about 470 fF, most of it as coupling between the parallel tracks of the three cells. Grouping the da devices took the da nodes to 23 fF to 26 fF. Moving the spine to the left of the rows, where the narrow rows of the square-root cells begin, took the c nodes to about 200 fF and the state nodes from 446 fF to 138 fF.
- Extraction renames the inner nets of the lead chains (net_10_88_n0_43) and has no inner nodes of the kit's device subcircuits, so the nodeset generator now keeps only the core nodes that `build/extracted/srd_biquad.spice` names, and `make nodesets` extracts the core first.

With the core extracted, f-3dB and the step overshoot of the whole filter move as follows (vin = 1.3 V, `signoff sim signoff/orisrd.toml ac` and `step` at one corner, with `--schematic` and schematic nodesets for the left column of each pair).

| Corner | f-3dB, 100 kHz range | f-3dB, 25 kHz range | Overshoot, 100 kHz range | Overshoot, 25 kHz range |
|---|---|---|---|---|
| tt | 95.7 kHz, 97.5 kHz | 24.07 kHz, 23.38 kHz | 10.0 %, 15.6 % | 10.1 %, 12.6 % |
| ss_cold | 79.9 kHz, 81.5 kHz | 20.18 kHz, 19.66 kHz | 9.4 %, 13.9 % | 10.1 %, 12.3 % |
| ff_hot | 116.1 kHz, 118.2 kHz | 28.87 kHz, 27.93 kHz | 11.1 %, 18.3 % | 9.8 %, 12.5 % |

Extraction lifts f-3dB by 1.7 % to 2.0 % in the 100 kHz range and lowers it by 2.6 % to 3.2 % in the 25 kHz range. The overshoot of the 100 kHz range exceeds its 15 % limit at tt and ff_hot. Removing the wiring capacitance of every net from the extracted netlist takes it back to the schematic's 9.9 % at tt, so it comes from the wiring alone. Removing the c nodes' share alone takes back 2.4 points, and the mirrors' gate nodes' share took back 2.6 points before they were moved next to the spine. The quads of ls_mirror_p and the copies of the square-root cells must be folded into shorter rows to close this. The two-dimensional quads of the present layout do so (Wiring of the shared nodes).

## End of the fast mode inside the loops window

The servo's fast mode fades as its timer node tf nears vdd - VT, and the end step of the fade (about +8 mV, decaying at the slow rate) fell inside the loops bench's fast-mode window (150 us to 270 us in the high range), where it was read as overshoot: 208 % at ff_hot, 36 % at tt and 13 % at ss_cold (loops, `--at range_hi=1`). With a 1 pF timer capacitor the fade began about 200 us after en at ff_hot, 250 us at tt. The timer capacitor is now 1.6 pF (33 um square), so the fade begins about 300 us after en at ff_hot, and the servo's step overshoot reads 4.2 %, 4.0 % and 3.3 % at ff_hot, tt and ss_cold in the high range and 3.8 % at tt in the low range (`signoff sim signoff/orisrd.toml loops --corner C --at range_hi=R`). The loops bench's slow-mode step moved from 500 us to 600 us in the high range, after the fade, and the offset bench reads the high range from 600 us after en instead of 400 us, so that its window also lies after the fade. The offset of 30 seeded parts then lies between 0.58 mV and 5.85 mV at tt and 0.55 mV and 5.57 mV at ff_hot in the high range, start-up 112 us to 141 us (offset, `--at range_hi=1`). The loops run at ff_hot in the low range stopped with timestep too small at node in at 54.8 us, as listed under that heading. The sampled minimum of the loops bench may lie a few microvolts above the interpolated value at the window's end, which gave -0.03 % on a monotone response; the window's end now bounds the minimum.

## Cause of the timestep failures

The runs that stopped with "timestep too small ... trouble with node in" (and a few at node xdut.range_b) did not stop on node in at all. With `set ngdebug` the same runs report "non-convergence, node in is nan": the whole solution vector is NaN, and in is only the first node that ngspice tests. The trace of `tools/nan_trace.c` (preloaded into one ngspice run, see its header) shows how the NaN arises:

1. At some time point Newton's method does not converge, and its iterate wanders to hundreds of volts on a few nodes. The kit's PSP and r3_cmc models are compiled Verilog-A without voltage limiting, so nothing bounds the step.
2. ngspice rejects the point and retries with a time step eight times smaller. Its built-in devices restart from their stored states, but the OSDI devices read their terminal voltages from the last iterate, so the retry starts from the wandered voltages.
3. A PSP device evaluated at such voltages (10^5 V to 10^7 V) returns NaN, and every later retry, down to a step of 1e-18 s, starts from NaN.

So a run is lost at the first time point whose Newton iteration fails, and the node that ngspice names says nothing about where. The trace named two places:

- In the 10 ms ramp the iteration wandered on the inner nodes of the start-up pull-up of cgm_bias, a stack of twenty PMOS devices (w = 0.3 um, l = 10 um each) that sits almost off while the supply is near 1.8 V. The pull-up is now one device of 0.3 um by 200 um, and the starved detector's stack of four is one device of 0.3 um by 40 um, with the same currents. The ramp then completed at every corner in both ranges (`signoff sim signoff/orisrd.toml ramp --corner tt,ss_cold,ff_hot`), where it had stopped at 5.34 ms (tt) and 4.22 ms (ss_cold) in the low range.
- In the seeded start-ups from en, the iteration wandered on the core's state nodes (V2 and the lead resistor chain) during the path's own power-up overshoot, about 70 us after en, at time steps of 0.4 us to 0.6 us. The truncation-error tolerance of ngspice (trtol) was lowered from its default of 7 to 1 in `signoff/orisrd.toml`, which keeps the time steps short through such fast transients and leaves the slow parts of the runs alone.

The option was chosen on the 30 seeded start-ups at ss_cold in the low range, the worst case, re-run from the run folders of `signoff sim signoff/orisrd.toml offset --corner ss_cold --at range_hi=0 --samples 30` with one option changed at a time:

| ngspice options added | Runs stopped | Time for 30 runs on 8 cores |
|---|---|---|
| none | 6 of 30 | 183 s (24 runs to the end) |
| maximum step 0.5 us instead of 2 us | 3 of 30 | not taken |
| klu (KLU in place of Sparse) | 2 of 30 | not taken |
| trtol=3 | 0 of 30 | 274 s |
| trtol=1 | 0 of 30 | 292 s |
| klu trtol=1 | 0 of 30 | 303 s |

The same 30 runs with every rppd replaced by an ideal resistor and capacitors still stopped 3 times, so the resistor model is not the source. trtol=1 was kept for its margin. It lengthens the transient benches by about a quarter.

Two faults of the circuit were found while the failing runs were read, and both were mended although neither was the cause:

- In the low range the keeper of each state capacitor is off, and its diode node kd floated. The extracted wiring couples it to the plate and the idle plate (about 30 fF each), so it followed the states down to -0.66 V, where its junction clamped it. An NMOS switch (w = 1 um, l = 0.5 um, gate on range_b) now holds kd at vss while the keeper is off. The layout places it in the row of the keeper's NMOS devices.
- The servo's freeze signal frz follows the slow ramp of its delay node, so it took microseconds to cross the thresholds of the two switches at tout. xmsp (tout to inh) opened when frz fell below about 2.4 V, but xmso (tout to vint) closed only when frz_b rose, near 1.4 V of frz, and in between tout sat alone between the transconductor's two current sources. Two more inverters now give the switches and the timer edges of a few nanoseconds.

## Servo released below the path's supply

The servo waits for vok from vdd_detect as well as for bgood, so that a slow supply ramp does not release it before the path works. The earlier detector compared a stack of two PMOS and one NMOS drop (20 um long, in weak inversion) with isrv2/33, so its trip followed VT. It tripped at 2.71 V and 2.56 V at ss_cold, 2.44 V and 2.25 V at tt and 2.12 V and 1.80 V at ff_hot (high and low range, the earlier cell in the deck of `tools/vdd_detect_trip.py` with its ib on isrv2, as it was instanced). The path follows in only from 2.3 V to 2.8 V of supply (see below), so the servo integrated the path's power-up and ran towards its clamp. In the 10 ms ramp (`signoff sim signoff/orisrd.toml ramp --corner tt,ss_cold,ff_hot -j 2`) out took 596 us at tt and 1050 us at ff_hot in the high range after vdd passed 3.0 V, and at ff_hot in the low range it was still 101 mV from in at the end of the window, so the run printed no figure.

Fix: vdd_detect now compares vdd/3 with a reference that holds near 0.93 V at the three sign-off corners.

- Three PMOS diodes, each in its own well tied to its source, divide vdd into exact thirds.
- An NMOS (4u by 10u) has vdd/3 on its gate and Ib/4 on 16 segments of rppd (6752 squares, 3.7 times the bias resistor) in its source. The drop on the segments is 0.93 V(nr) and rises from ss_cold to ff_hot (V(nr) is 0.195 V, 0.243 V and 0.347 V) by about as much as the NMOS's VGS at Ib/4 falls.
- Ib/4 comes from a unit of the I0 mirror on ib_i0, whose diode carries Ib in both ranges. isrv2 switches 2:1 with the range and would move the trip by several tenths of a volt.
- ok_b is pulled down, and ok driven high, only through a second unit on ib_i0, and the divider's foot opens with en low. ok therefore stays low in standby, where the detector draws well under 1 nA.
- Once ok is high, a switch shorts the last segment, which lowers the falling trip by 70 mV to 110 mV.

The detector alone (`python3 tools/vdd_detect_trip.py`, the same ramp up to the corner's supply and back to 2.0 V) gives the same trip in both ranges:

| Corner | ok rises | ok falls | Detector current at the corner's supply |
|---|---|---|---|
| ss_cold | 2.849 V | 2.775 V | 212 nA |
| tt | 2.765 V | 2.680 V | 307 nA |
| ff_hot | 2.816 V | 2.711 V | 484 nA |
| ss_cold_bcs | 3.000 V | 2.931 V | 289 nA |
| ff_hot_3v0_wcs | 2.530 V | 2.436 V | 321 nA |
| ff_hot_3v0_bcs | 2.815 V | 2.713 V | 449 nA |

Thirty seeded parts (`python3 tools/vdd_detect_trip.py --samples 30 --corner ss_cold --corner tt --corner ff_hot`) trip at 2.855 V mean and 38 mV sigma at ss_cold (highest 2.961 V), 2.771 V and 39 mV at tt, and 2.824 V and 42 mV at ff_hot, the same in both ranges. Most of that spread is V(nr) itself. The same deck with mm_ok=0 on every device outside the bias core gave 39 mV of 40 mV sigma at tt (16 seeds, on a sizing with 224 um segments), and the detector's own devices about 12 mV.

Each bench was run before and after the change with `signoff sim signoff/orisrd.toml BENCH --corner tt,ss_cold,ff_hot -j 2` (supply at tt alone, standby at tt and ff_hot):

| Bench | Before | After |
|---|---|---|
| ramp, start_us (tt, ss_cold, ff_hot), high range | 595.96, 0, 1050 us | 0, 0, 0 us |
| ramp, start_us (tt, ss_cold, ff_hot), low range | 0, 0, none | 0, 0, 0 us |
| startup, start_us, 12 runs | 106.42 us to 163.51 us | 109.58 us to 163.27 us, each within 3.7 us of before |
| supply, idd_ua (high, low range) | 39.444, 28.211 uA | 39.704, 28.494 uA |
| standby, idd_na (tt, ff_hot) | 4.872, 11.022 nA | 5.058, 11.369 nA |

In the new ramp runs out comes within 15 mV of in before the servo is released, once vdd reaches 2.69 V and 2.29 V at tt, 2.52 V and 2.81 V at ss_cold and 2.55 V and 2.61 V at ff_hot (high and low range, from t_settled of each run). `tests/vdd_detect_test.py` holds the trip between 2.7 V and 2.95 V at the three corners in both ranges, and checks that ok is low when bgood rises, that it falls again on the way down and that the detector draws less than 1 uA. In the first volt and a half of a ramp, before the bias conducts, ok can follow vdd. The servo ignores it there, because its hold also waits for bgood.

The trip follows V(nr), which goes as 1/R of the bias resistor, and the NMOS VT at a fixed temperature. Two of the crossings therefore fall outside the window. At ss_cold_bcs the trip lies at the 3.0 V supply itself (ok rose only once the supply rested at 3.0 V), so about half of the parts there would keep the servo held. At ff_hot_3v0_wcs the trip is 2.53 V, below the 2.6 V from which the path follows in at ff_hot. At ss_cold in the low range the path settles only at 2.81 V, so a part whose detector lies 2 sigma low releases the servo slightly early there. A reference with a PTAT term that does not depend on the resistor's corner is needed to close these.

With this detector the range-change bench settles in up to 39.5 time constants at tt and 46.2 at ff_hot, where it had taken 16.5 and 15.0 (`signoff sim signoff/orisrd.toml rangechange --corner tt,ss_cold,ff_hot`). A range edge kicks ib_i0 for a few microseconds, which lets ok_b rise, so ok falls for about 2 us, the servo's hold closes and clears its correction, and the servo has to find it again. A 480 fF capacitor from ok_b to vdd rode through the kick (16.5, 19.3 and 15.0 time constants at tt, ss_cold and ff_hot, and 0 us in all six ramp runs), but with the bias off nothing drives ok_b, the capacitor held it between the rails, and the ok inverter drew 10.3 uA with en low at ff_hot (standby_current in the clean-clone CI run of commit aebf914). It was taken out. The detector needs a bias that a range edge does not disturb, or an ok_b that is driven with the bias off, and range_change_settle stays open.

## Run time of the sign-off

trtol = 1 made the whole sign-off run (`signoff run signoff/orisrd.toml`) take 41.7 minutes and 254 core-minutes on 8 cores, of which the 192 runs of the offset bench took 177 core-minutes and the three pulse runs 29. Three changes brought it back:

- The charge tolerance chgtol went from 1e-16 to 1e-15. On the 30 seeded start-ups at ss_cold in the low range (re-run from their run folders) the runs took 211 s instead of 260 s, none stopped, and offset_mv and start_us moved by at most 3 uV and 0.04 us. The default of 1e-14 was faster still (116 s), but one of the 30 runs stopped.
- The offset bench reads the low range from 650 us after en over 100 us, as the high range reads from 600 us. The low range's fast mode ends about 40 us later, because its freeze is twice as long.
- The pulse and function benches, which start from an operating point and see no power-up, set ngspice's own trtol of 7 in their decks. Their runs are long and full of edges or tones.

The whole sign-off run then took 29.9 minutes and 168 core-minutes (`signoff run signoff/orisrd.toml` on commit add155c, with a job of two cores running beside it). signoff starts the benches in the order of the specification's rows, not of the configuration, so the pulse runs (3.9 minutes each) still end the run. A cap of 2 us on the offset bench's step in the high range would take about 13 % more off its runs, but it moved start_us of the ideal filter in the bench tests by 1.8 us (16.7 us against 14.9 us), so the cap stays at 0.05/fc.

## Servo step in the loops bench

At ss_cold in the low range the filter's own power-up had not settled when the loops bench stepped the servo at 150 us, so out - in was still falling through the window, the measure t_peak found no rising crossing, and the run printed no figure. Moving the step later in the low range (250 us) gave figures at every corner but 20.8 % at ff_hot, where the window then held the step at the end of the fast mode. The bench now runs an unstepped copy of the filter beside the stepped one and reads the servo's response as the difference of their outputs, which removes both. The servo's overshoot then reads 0 % in both modes, both ranges and the three corners, and the largest loop figure is 3.4 % (sqrt_cell at ff_hot) (`signoff sim signoff/orisrd.toml loops --corner tt,ss_cold,ff_hot`).

## End of the range-change run

The range-change bench read its last window's end at exactly the end of the transient, where ngspice's measure found no point ("out of interval"), so every run printed no figure. The transient now runs 10 us past the last window. The runs then give state moves of 45.2 mV to 134.7 mV against 50 mV and settling of at most 16.5 and 19.3 time constants at tt and ss_cold, while at ff_hot one edge leaves out 10 mV from its level at the end of its window (`signoff sim signoff/orisrd.toml rangechange --corner tt,ss_cold,ff_hot`); both rows stay open.

## Charge tolerance of the 10 ms ramp

With chgtol at 1e-15 the 10 ms ramp at tt in the low range stopped once more with timestep too small at node in, at 5.51 ms (clean-clone CI run of commit c126201), where the same deck with 1e-16 had completed all six runs. The ramp deck now sets chgtol=1e-16 itself, and its six runs give 0 us again (`signoff sim signoff/orisrd.toml ramp --corner tt,ss_cold,ff_hot`). The whole CI was not run again after this change.

## Power-up overshoot of the path

With en rising, the bias core conducted within about 1 us, but the bias lines vp1, vn1 and vn2 took about 30 us to charge the gates of their many 4u by 32u units. In that time the square-root cells sourced current into V1, V2 and V3 while their sinks were still off, so V1 and V2 went to vdd, V3 to about 2.7 V, and out rose to about 2.2 V once the sinks caught up (offset bench, tt, both ranges, nominal, the states and out saved). Newton's method failed at some time point of that swing in seeded runs, and the kit's compiled models then returned NaN (Cause of the timestep failures), which is why the configuration had held every bench at trtol = 1.

Fix: a new block, state_hold, starts the path in two steps once the bias lines are up.

1. A timer on a copy of a bias unit (vp1) charges 150 fF, so it only starts once vp1 conducts. When it trips, `run` enables the converters, the level-shift mirrors, the square-root cells and the output buffer of both sections (their en and en_b ports), which until then are off with the bias.
2. A second timer of 430 fF, started by `run`, gives `release` about 20 us later. Until then V1 and V2 are tied to in by NMOS switches (4u by 0.5u), and V3 to a replica of the output follower (the follower's size at eight bias units, its well on in), so that the loops start with every state at its level and out starts near in. The servo's hold input takes `release`, so the servo never integrates while the states are held.

The attempts on the way, each run with `signoff sim signoff/orisrd.toml startup --corner tt,ss_cold,ff_hot --at range_hi=0,1` unless said otherwise:

| Attempt | out above in (out_rise_mv) | What went wrong |
|---|---|---|
| V1 and V2 tied to in by transmission gates and V3 to vss until a delay after bgood, path enabled with en | 119 mV to 479 mV | With the supply off and in driven, the PMOS gates sat at 0 V and passed in onto V1 and V2, whose PMOS junctions conducted into vdd (17 uA to 30 uA from the driver by the review's decks). Two seeded offset runs at tt reached their operating point, which the bench solves with the supply at zero, only by ngspice's transient fallback. During the hold the path also pushed 15 uA to 27 uA into in, lifting it by 0.15 V to 0.27 V for 20 us to 35 us. |
| NMOS switches alone, path enabled at `run`, V3 released at `run` | up to about 0.5 V at tt (offset, nominal) | in stayed at 1.3 V, but V3 was pushed up by the loops' own start and out spiked to 1.8 V for about 2 us in the high range. |
| V3 held at a replica of one bias unit until `release` | 224 mV to 826 mV (supply_ramp=0) | The replica could not take up the loops' start-up current, and V3 rose to 1.77 V at `run`. |
| Replica at eight bias units, `release` 6 us to 8 us after `run` | 76 mV to 298 mV (supply_ramp=0) | At ff_hot in the low range V1 and V2 moved by 0.2 V after the release, because the loops had not settled. |
| Second timer of 430 fF, release about 20 us after `run` (kept) | 40 mV to 192 mV | |

With the kept circuit in carries the replica's few uA from the bias lines' start to the release, which moves it by up to 40 mV behind the bench's 10 kOhm for about 30 us, and it sees a pulse of up to 0.19 V for about 1.5 us at `run` in the high range (startup, `supply_ramp=0`, v(in) of the run folders' waveforms, with the timers of 100 fF and 300 fF given below). Start-up takes 53.2 us to 101.7 us (12 runs), against 109.6 us to 163.3 us before.

With the power-up overshoot gone the runs need no tight tolerance, and the configuration now uses ngspice's default (trtol = 7). One nominal offset run at tt in the low range took 36.3 s of CPU and 3912 time points at trtol = 1, and 21.0 s and 2046 points at the default, with the same figures. The range-change bench still stopped with NaN at the default tolerance, at a range edge (300 us and 900 us at tt, with trtol 3 and 7), so that deck keeps trtol = 1 for its own run. Other runs were shortened with the change:

- pulse starts its train at 4/fc instead of 7.5/fc and reads the mean error over 50 periods from 0.4 ms after the train starts, where it read over 100 periods from 0.8 ms (-5.33 mV at tt, `signoff sim signoff/orisrd.toml pulse --corner tt`). The servo is still taking out the start of the train there, so the figure is larger than the settled one (-5.3 mV against -3.2 mV at tt, from one run's waveform).
- function starts its tones at 4/fc instead of 7.5/fc and runs them for 16/fc instead of 20/fc. Its figures at tt moved by under 0.01 dB (60.006 dB and 49.540 dB).
- startup and ramp read 250 us after en (or after the ramp) instead of 400 us. A largest time step of 1/fc in place of 0.25/fc would have cut the ramp further, but four of its six runs then stopped with NaN between 5.6 ms and 8.3 ms, so it stays at 0.25/fc.
- loops steps the servo's slow mode at 350 us (high range) and 400 us (low range) instead of 600 us and 800 us, after the shorter fast mode has ended. Its figures at tt and ss_cold stay below 4.9 % (`signoff sim signoff/orisrd.toml loops --corner tt,ss_cold --at range_hi=0,1`).
- A time-step cap of 1 us in place of 0.5 us in the offset bench's high range made its seeded runs about 30 % shorter, but it moved start_us of the bench tests' ideal filter from 14.9 us to 16.4 us, outside the test's 1 us, so the cap stays at 0.05/fc.

## Handover from the fast to the slow mode

With the states held at in until the bias is up (state_hold), the path's power-up overshoot is gone, and the servo's freeze and fast mode were shortened. The fast mode then handed the slow mode a residual of several millivolts, which decayed with the slow time constant (about 200 us high range, 860 us low range), so out drifted for milliseconds after every release, range edge and overload. Two parts were known:

- As the fast tail fades, the load mirror's gate node tcd falls by about two nUT per e-fold of current (0.39 V at tt in the low range), and the mirror pulls its gate charge out of vint. That moved vint by -15 mV and out by +8 mV.
- Both modes share the pair and its triode degeneration, but only the fast tail drops a large voltage across it, and the load's drains (tcd against tout, which sits at vint) differ. The two modes therefore null at slightly different points, systematically and by mismatch.

### Handover deck

`benches/handover.sp` starts like the offset bench (supply up with en low, en at 20 us, in at 1.3 V through 10 kOhm with 5 pF at in) and runs to 4 ms after en. It prints, for each part, out - in over the 20 us before the fade ends (fast_mv), over 3.6 ms to 4 ms after en (late_mv) and their difference (handover_mv). The fade ends where the fast tail's current falls to 1 % of the slow tail's. It also prints when the states are released (release_us), when the freeze ends (run_us) and out - in 50 us after the fade (after_mv). It is not a sign-off bench. `signoff/handover.toml` holds it with the library, cell and options of `signoff/orisrd.toml` and the three corners of the limits, and `make handover` (`tools/handover.py`) runs 30 seeded parts at tt and ss_cold in the low range and prints each part and the mean and sigma.

### Attempts

Every run below is `signoff sim signoff/handover.toml handover --corner C --at range_hi=0,1 --samples 0`. The early runs used earlier forms of the deck, which ended the fade where tcd came within 5 mV of its slow level (attempts 1 to 3) or where tf came within 100 mV of the supply (attempts 4 to 6), so their fade ends lie 20 us to 170 us later than with the present rule.

| Attempt | Change | tt, low range | tt, high range | ss_cold, low and high range |
|---|---|---|---|---|
| 0 | Circuit as it was (480 fF freeze, 1.6 pF timer) | +7.8 mV, fade ends 603 us | | |
| 1 | Freeze 120 fF, timer 0.7 pF | +8.9 mV, freeze ends 57 us, fade 338 us | +7.4 mV, 50 us, 241 us | |
| 2 | Freeze 210 fF. Copy of a quarter of the load current into a PMOS diode px (2u/4u), 0.71 pF from px to tout | +3.8 mV | +3.9 mV | |
| 3 | Copy equal to the load current (5u/10u), 1.15 pF | -1.9 mV | -1.8 mV | |
| 4 | Copy about twice the load current (5u/5u), 0.85 pF | +0.12 mV | -0.49 mV | -0.76 mV, -1.25 mV |
| 5 | 0.81 pF, timer 0.78 pF, low-range timer source 0.44u | +0.41 mV | -0.14 mV | -0.51 mV, -0.98 mV |
| 6 | Low-range timer source 0.56u (kept) | +0.37 mV | -0.14 mV | -0.52 mV, -0.98 mV |

At ff_hot, attempt 6 gave +0.34 mV and +0.59 mV (low and high range), with the fade ending 210 us and 205 us after en.

The freeze of attempt 1 ended 16 us after the release in the low range, while out still rose to +230 mV from the state release, and the fast mode integrated that transient and needed until about 150 us after en to undo it. The freeze capacitor is 210 fF, which ends the freeze 27 us after the release in the low range and 14 us in the high range. In attempts 2 and 3 px followed the slow tail too slowly, because the copy carried a nanoamp in the slow mode, and part of the returned charge came after the fade and moved out by up to -2 mV over the next 200 us. The shorter copy of attempt 4 settles px within a few tens of microseconds.

### The circuit kept

The load current is copied by xmlc (5u/5u, about twice the load side's current) into the PMOS diode xmpc (2u/4u, weak inversion at the fast tail). px rises as the tails fade by a log of the same current as tcd falls, and xccomp (0.81 pF, 23.5 um square) from px to tout returns the charge at the same pace, so the loop absorbs the same share of both. xccomp sits on tout rather than on vint, so that the charge of the tail's turn-on while frozen goes into inh as that of tcd does. Note that at the end of every freeze after the first, xccomp changes from inh to vint, which moves vint by about 0.11 times the correction voltage (vint - inh). The fast mode removes that step.

The timing (handover deck, `--samples 0`, release_us, run_us and fade_end_us):

| Corner | Range | States released | Freeze ends | Fade ends | Difference |
|---|---|---|---|---|---|
| tt | 25 kHz | 41.5 us | 68.4 us | 261 us | +0.20 mV |
| tt | 100 kHz | 40.9 us | 55.4 us | 247 us | -0.16 mV |
| ss_cold | 25 kHz | 55.8 us | 87.8 us | 276 us | -0.14 mV |
| ss_cold | 100 kHz | 55.2 us | 73.2 us | 261 us | -0.47 mV |
| ff_hot | 100 kHz | 28.1 us | 37.8 us | 208 us | +0.84 mV |

At ff_hot in the low range the deck gives no figure, because the fast tail's switch leaks more than 1 % of the slow tail's current at 125 C, so the fast tail never falls below that share. With the rule of attempt 6 the fade ends there 210 us after en. The freeze lasts 10 us to 18 us after the release in the high range and 19 us to 32 us in the low range (ff_hot low range from the run of attempt 6), and the freeze after a range edge or an overload is as short.

The handover of 30 seeded parts in the low range (`make handover`, that is `python3 tools/handover.py`, 3 jobs):

| Corner | Parts | Fade ends (mean) | Fast | Late | Difference, mean | Difference, sigma |
|---|---|---|---|---|---|---|
| tt | 30 | 264 us | +0.01 mV (sigma 1.39 mV) | -0.04 mV (sigma 0.86 mV) | +0.05 mV | 0.61 mV |
| ss_cold | 28 | 280 us | -0.51 mV | -0.19 mV | -0.32 mV | 0.49 mV |

Two of the 30 runs at ss_cold (samples 1 and 23) gave no figure, because Newton's method failed on the operating point with the supply at zero and ngspice fell back to its transient operating point. They are left out, and `make handover` exits with 1 for them.

The mean of the difference is within 0.5 mV at both corners, and its sigma is 0.61 mV at tt and 0.49 mV at ss_cold. The fast-mode reading alone spreads by 1.39 mV at tt, against 0.86 mV late, which is the second part above (the two modes' nulls differ by mismatch across the degeneration and the load). Because the sigma at tt is above 0.5 mV, the offset bench keeps its window at 600 us (high range) and 650 us (low range) after en. A smaller fast-mode linear range (less degeneration at a lower fast tail) would cut that sigma, at the cost of the fast mode's speed.

### Settling and loops

A part with 3 sigma of path offset in the low range settles as before (`signoff sim signoff/orisrd.toml offset --corner C --at range_hi=R --at vin=1.3 --at inject=0.16,-0.16 --samples 0`, start_us for +160 mV and -160 mV):

| Corner | 100 kHz | 25 kHz |
|---|---|---|
| tt | 129.9 us, 144.0 us | 146.1 us, 155.8 us |
| ss_cold | 167.9 us, 171.4 us | 188.1 us, 183.3 us |
| ff_hot | 79.7 us, 125.8 us | 74.6 us, 140.1 us |

The loops bench (`signoff sim signoff/orisrd.toml loops --corner tt --at range_hi=0,1`) gives 0.13 %, 0.26 %, 4.76 %, 0 % and 0 % in the low range and 0.14 %, 0.26 %, 4.58 %, 0 % and 0 % in the high range (NMOS mirror, PMOS mirror, square-root cell, servo fast mode, servo slow mode).

### Gain at 0.1 fc with the charge return

The sign-off run of commit baad0c8 (`signoff run signoff/orisrd.toml`) missed the passband_gain row for the first time: +0.39 dB at ss_cold and +0.24 dB and +0.29 dB at tt and ff_hot in the low range, where the circuit before the charge return gave +0.03 dB (ss_cold, low range, ac bench with xccomp shorted on itself). px sits on a diode to vdd whose resistance is tens of MOhm at the slow tail's current, so in the slow mode xccomp tied vint to an AC ground rather than to inh. vint - inh then carried about a tenth of the input, and the steering stage fed it into V1. Taking the copy's gate from tcb (the load's common node, which carries the whole tail and none of the signal) instead of tcd did not change the figure, which showed that the reference, not the signal on px, was the cause.

Fix: an NMOS switch (xmsc) now joins xccomp to tout only until a second timer (tf2, the same current as tf into 3.0 pF, four times xctf) passes half the supply, which is well after the fade and after px has settled at the slow tail's current. With 1.5 pF (twice xctf) the switch opened before px had settled, and the handover went to +5.9 mV (tt, low range) and +9.4 mV (ff_hot, high range). With 3.0 pF the gain at 0.1 fc is -0.05 dB, +0.03 dB and -0.13 dB in the low range and -0.15 dB, -0.13 dB and -0.22 dB in the high range at tt, ss_cold and ff_hot (`signoff sim signoff/orisrd.toml ac --corner tt,ss_cold,ff_hot --at range_hi=0,1 --at vin=1.3`).

### Timing after the state hold's second step

The state hold now enables the path first and releases the states about 20 us later, so the servo's release came later too, and a part with 160 mV of path offset at ss_cold in the low range took 217 us and 208 us (inject +0.16 and -0.16). The state hold's two timers were cut from 150 fF and 430 fF to 100 fF and 300 fF, and the servo's freeze capacitor from 210 fF to 150 fF, since out now starts near in and the release moves it by little. The same runs then give (`signoff sim signoff/orisrd.toml offset --corner ss_cold,tt,ff_hot --at range_hi=0,1 --at vin=1.3 --at inject=0.16,-0.16 --samples 0`, start_us for +160 mV and -160 mV):

| Corner | 100 kHz | 25 kHz |
|---|---|---|
| tt | 147.4 us, 148.8 us | 157.8 us, 159.5 us |
| ss_cold | 183.4 us, 180.5 us | 197.6 us, 190.0 us |
| ff_hot | 110.5 us, 123.5 us | 110.0 us, 138.1 us |

The handover deck on that circuit (`signoff sim signoff/handover.toml handover --corner tt,ss_cold,ff_hot --at range_hi=0,1 --samples 0`) gives -0.29 mV and -0.59 mV at tt, -0.49 mV and -0.74 mV at ss_cold (low and high range) and +0.35 mV at ff_hot in the high range, with the fade ending 216 us to 285 us after en. The loops bench gives at most 4.6 % at tt and ss_cold in both ranges.

The handover of 30 seeded parts in the low range on this circuit (`make handover JOBS=6`):

| Corner | Parts with a figure | Fade ends (mean) | Fast | Late | Difference, mean | Difference, sigma |
|---|---|---|---|---|---|---|
| tt | 30 of 30 | 267 us | -0.23 mV | +0.18 mV | -0.41 mV | 0.56 mV |
| ss_cold | 30 of 30 | 284 us | -0.59 mV | +0.02 mV | -0.61 mV | 0.46 mV |

Every run now has its operating point from Newton's method, since the hold's switches are NMOS alone (the two fallbacks at ss_cold above came from the transmission gates). The mean is within 1 mV at both corners. The offset window stays at 600 us (high range) and 650 us (low range) after en, because sigma at tt (0.56 mV) and the mean at ss_cold (-0.61 mV) are above 0.5 mV.

## Time step of the 10 ms ramp

In the clean-clone CI run of commit 1829ed5 one of the six ramp runs (tt, low range) stopped with NaN at 8.50 ms, with vdd at 2.80 V, near the supply detector's trip, although the deck kept trtol 1 and chgtol 1e-16. In the low range the deck's largest step was 0.25/fc, that is 10 us, so the first attempt past a sharp event could land far from the solution. The same run completed with the largest step at 5 us (81 s of CPU) and at 2.5 us (92 s). The deck now caps the step at 2.5 us in both ranges, which is what the high range already used, and its six runs give 0 us at tt, ss_cold and ff_hot (`signoff sim signoff/orisrd.toml ramp --corner tt,ss_cold,ff_hot`, 8.5 core-minutes for the six).

## CPU time of CI

The first clean-clone CI run with the state hold and the reworked servo (commit 1829ed5, `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`) took 25.7 minutes on 8 cores and 174.2 core-minutes, where the run of commit be5b907 had taken 59 minutes and 410 core-minutes. One ramp run stopped there (see Time step of the 10 ms ramp). The run of commit 19ba71c took 23.9 minutes and 163.4 core-minutes, with every offset run valued from a transient start-up (no "Transient op started" in any of the 192 logs). Its benches took 156.4 core-minutes by their run folders (`make bench_minutes`), of which the offset bench's 192 start-ups took 110.1, about 34 s each against 89 s before. The rest went to the tests, the core's sign-off and the planted faults.

The offset runs are the lever that is left. In the high range about half of each run is spent at the time-step cap of 0.05/fc after the servo has settled, and the window cannot move earlier under the handover's rule (Handover from the fast to the slow mode). Three ways were tried on one nominal run and left out: a slower supply ramp before en (10 us in place of 1 us, 2219 time points against 2217), a slower en edge (5 us, 2326 points) and KLU in place of ngspice's sparse solver (35.8 s and 41.2 s of CPU for the two solvers, no gain). A cap of 1 us in the high range would cut about a third of those runs, but moves the bench tests' start time of the ideal filter by 1.5 us, outside that test's 1 us (Power-up overshoot of the path).


Looser tolerances were tried next on the offset bench, each on the two nominal tt runs first (high and low range) and then on the bench's 192 run folders of a local sign-off run, re-run with one option changed in the deck (ngspice iterations of the two nominal runs in brackets, against 11225 and 9148):

| Option | Nominal runs | 192 run folders |
|---|---|---|
| reltol 1e-3 (ngspice's default) | 6887 and 5295 iterations, offset within 2 uV, start within 0.14 us | 15 of the first 70 stopped with "timestep too small" (10 at ff_hot) |
| reltol 3e-4 | 9013 and 7162 | 4 of the 15 above still stopped |
| chgtol 1e-14 (ngspice's default) | 8662 and 6715, offset within 0.2 uV | 6 of 192 stopped, one at 0.46 us during the supply ramp |
| trtol 15 | low range stopped at 62.6 us | not run |
| method trap | low range stopped at 62.7 us | not run |
| maxord 3, itl4 100, bypass, newtrunc | no change | not run |

Every stop was the loss described in Cause of the timestep failures: one Newton failure whose wandered iterate the compiled models turn into NaN. The failures are chaotic, since a 1 fF change on an unrelated net (vok) lets the run that stopped at 0.46 us complete. signoff voids a run whose log holds "Timestep too small", so a second attempt inside the deck cannot recover it either. The configuration keeps reltol 1e-4 and chgtol 1e-15. The cap on the time step cannot rise either: the bench tests' ideal filter reads a start of 15.16 us, 15.57 us, 16.06 us and 16.38 us with caps of 0.025/fc, 0.05/fc, 0.075/fc and 0.1/fc against 14.9 +- 1.0 us, and 58.9 us, 60.6 us, 62.6 us and 63.9 us in the low range against 58.0 +- 3.0 us.

### CPU time of the resized circuits

The clean-clone CI runs of commits 25e4d30 and 1785ba4, with the same circuits after the bias and converter resize, took 327.5 and 198.9 core-minutes, and their offset benches 207.6 and 122.3, where the run of 0ef25da had taken 150.8 and 93.0. The cause was split on this machine with `signoff sim signoff/orisrd.toml offset --corner tt --samples 2 --at range_hi=1,0 -j 4`, run at the same time in a checkout of 0ef25da and in one of 1785ba4 (eight runs each, four of them at 1.2 V and 1.5 V input): 220.0 s of CPU for the earlier circuits and 234.8 s for the present ones, 7 % more. The present runs take 3048 to 3096 time points in the high range against 2984 to 3002, and 2182 to 2200 in the low range against 2047 to 2069. Four high-range runs alone (`-j 1`) took 119.9 s, the same 30 s a run as beside seven others, so here the load on the other cores did not change a run's CPU time. The resize therefore costs about 7 % at tt. In the CI run of 1785ba4 the tt runs took 34.6 s (low range) and 40.2 s (high range) on average by their run folders, and the whole offset bench of 25e4d30 took 1.7 times that of 1785ba4, so most of the difference between the CI runs is the machine's own spread from run to run. The offset bench is still the lever, and its limits are those above (the window of the handover rule and the time-step cap of the bench tests).

The window could move earlier only if the handover allowed it (Handover from the fast to the slow mode). On the present circuits `python3 tools/handover.py --corners tt --ranges 0 --jobs 8` gives, for 30 seeded parts at tt in the low range, the fade's end at 260 us after en on average, out - in of -1.30 mV before it and -0.11 mV late, and a difference of -1.20 mV (sigma 0.53 mV), against -0.41 mV (0.56 mV) before the resize. The window therefore stays at 600 us and 650 us. The handover deck had kept in at 1.3 V with the supply off, and 13 of the 30 parts reached their operating point only by ngspice's transient fallback. Its input now rises from 0 V with the supply, as in the offset bench. Its fade rule then divided by a slow-tail current of exactly zero at the start, so it now adds 1 fA to that current.

## Range edge and the I0 gate line

At a range edge into the high range, the switch of the I0 mirror joined the gate line of the twelve switched units (about 2 pF) to the diode node ib at once. ib fell from 0.78 V to 0.17 V and took about 5 us to return, so every I0 collapsed, the supply detector's ok fell for about 2 us, and the servo's hold cleared its correction. With the switch 60 um long in place of 1 um, it draws well under Ib from the diode, ib dips to 0.68 V at most and the gate line is charged in about 8 us (20 um long gave a dip to 0.59 V). ok stays high through every edge. `signoff sim signoff/orisrd.toml rangechange --corner tt,ss_cold,ff_hot -j 3` then gives settle_tau of 16.5, 19.3 and 14.7 time constants at most (tt, ss_cold, ff_hot) against 20, where the run of commit 19ba71c gave 27.9, 15.9 and 42.4.

The units also turned off at once, through a switch 1 um long. Taken alone (a copy at tt in which only the I0 mirror follows the range), that step of I0 from four units to one moved the states by 62 mV to 92 mV, and the slow charge at the other edge by 6 mV to 8 mV. With the discharge switch 60 um long as well, both edges move them by 6 mV to 16 mV. The whole filter then gives 42.9 mV to 142.0 mV and settle_tau of 16.5, 19.3 and 14.7 at most (`signoff sim signoff/orisrd.toml rangechange --corner tt,ss_cold,ff_hot -j 3`).

The states still move by more than 50 mV at the edges (same run). The move is a transient of the whole path, not the servo: with the servo's output taken off V1 (a copy of the tt run), V1 dips by 56 mV and V3 by 87 mV at the edge into the high range, as with it. It is not the wiring either: the same bench on the core drawn in two-dimensional quads, whose shared nodes carry at most 51 fF, gives 48.7 mV to 123.5 mV at tt. The other parts of the range switch were taken apart in copies at tt, each with the range held low everywhere else: the state capacitors' switches alone move the states by 37 mV to 52 mV, and the output buffer's current step alone (ten units to seven) moves V3 by 50 mV, V2 by 23 mV and V1 by 13 mV, since its VSG and so V3 shift by about 23 mV for good. The row stays open with these three attempts (a slow gate line at the edge into the high range, the quads' shorter wiring, and a slow gate line at both edges). At default trtol the run at ff_hot still stopped at the edge at 900 us, so the deck keeps trtol 1, and the ramp's low range stopped at 5.5 ms without its own tolerances, so that deck keeps them.

## Excess phase of the integrators

`make excess_phase` copies the project into `build/excess_phase`, replaces every lead segment of `state_cap` in the copy (schematic and extracted core) with a 0 V source, and runs `benches/excess_phase.sp` there at each corner and range. The deck reads each state against the drive of its own state equation at fc, that is V1 against in - V2, V2 against V1 - V2 and V3 against V2 - out. An ideal integrator lags its drive by exactly 90 degrees, so the lag beyond 90 degrees is the excess phase, and the magnitude times fc is the integrator's unity-gain frequency. The figure for V1 lumps the term of U (straight into the node) with that of V2 (through ls_mirror_n). `--leads kept` runs the same deck on the unchanged copy and gives the phase that is left with the leads. The target takes about 3 minutes on 2 cores.

The uncompensated excess phase at fc, from `make excess_phase JOBS=2` on commit 0df8f89:

| Core | Corner | Range | V1 | V2 | V3 | Unity-gain frequency of V1, V2, V3 |
|---|---|---|---:|---:|---:|---|
| extracted | tt | 100 kHz | 14.9 deg | 8.6 deg | 3.1 deg | 0.92, 1.03, 0.97 fc |
| extracted | tt | 25 kHz | 7.9 deg | 2.3 deg | 0.4 deg | 0.96, 1.04, 1.03 fc |
| extracted | ss_cold | 100 kHz | 13.8 deg | 8.0 deg | 3.5 deg | 0.79, 0.88, 0.83 fc |
| extracted | ss_cold | 25 kHz | 7.5 deg | 2.0 deg | 1.1 deg | 0.81, 0.88, 0.88 fc |
| extracted | ff_hot | 100 kHz | 16.5 deg | 9.7 deg | 2.6 deg | 1.09, 1.22, 1.16 fc |
| extracted | ff_hot | 25 kHz | 8.2 deg | 2.4 deg | -0.7 deg | 1.15, 1.24, 1.24 fc |
| schematic | tt | 100 kHz | 7.9 deg | 4.8 deg | 1.7 deg | 1.01, 1.10, 1.05 fc |
| schematic | tt | 25 kHz | 4.3 deg | 2.6 deg | -0.3 deg | 1.04, 1.09, 1.07 fc |
| schematic | ss_cold | 100 kHz | 7.5 deg | 4.5 deg | 1.9 deg | 0.86, 0.93, 0.90 fc |
| schematic | ss_cold | 25 kHz | 4.2 deg | 2.4 deg | 0.4 deg | 0.88, 0.92, 0.90 fc |
| schematic | ff_hot | 100 kHz | 8.4 deg | 5.2 deg | 1.1 deg | 1.20, 1.30, 1.28 fc |
| schematic | ff_hot | 25 kHz | 4.3 deg | 2.5 deg | -1.4 deg | 1.25, 1.31, 1.29 fc |

The wiring of the drawn core doubles the excess phase of V1 and V2 in the high range. A 94 kOhm lead on 3 pF gives about 10 degrees of lead at 100 kHz and 5 degrees on 6 pF at 25 kHz, so V3, with at most 3.5 degrees of its own, was overcompensated by about 7 degrees (-6.7 degrees net at tt in the high range, from the same deck on the unchanged project).

## Stopband

Above the zero of its lead (near 580 kHz in the high range and 290 kHz in the low range) a state node is its lead resistor, not its capacitor, so each integrator becomes a flat gain of gm R = fc/fz, about 0.17 in the high range. The ac bench now prints `stopband_db`, the largest gain from 10 fc to 10 MHz less the gain at 1 Hz, and the project row `stopband` holds it to at most -50 dB at the three corners in both ranges. Before the changes below, the ac bench gave (`signoff sim signoff/orisrd.toml ac --corner tt,ss_cold,ff_hot` on commit 16d5b6b, core extracted):

| Corner | 100 kHz range | 25 kHz range |
|---|---|---|
| tt | -33.85 dB | -35.13 dB |
| ss_cold | -33.59 dB | -35.52 dB |
| ff_hot | -34.93 dB | -37.01 dB |

### Coupling in the drawn core

The schematic core gives -42.0 dB (high range) and -53.8 dB (low range) at tt with the same leads (`--schematic`, schematic nodesets), so in the low range most of the floor came from the drawing. Each coupling capacitor of `build/extracted/srd_biquad.spice` was split into two grounded halves in groups, in copies of the extracted netlist, and the ac bench was run at tt on each copy. Grounding every coupling took the floor to -45.0 dB and -55.9 dB. Grounding v1 to v2 alone, the plates and idle nodes of the two state capacitors alone, or the c nodes to the states alone changed it by under 0.4 dB. The floor comes from the couplings between nets of the same role in neighbouring cells, which let the input past an integrator:

| Nets | Coupling |
|---|---|
| du and d1, d1 and d2 (converter drains) | 60.5 fF, 54.5 fF |
| xpu_g and xp1_g, xp1_g and xp2_g (PMOS mirror gates) | 54.8 fF, 56.7 fF |
| xsu_c and xs1_c, xs1_c and xs2_c (square-root cells' c nodes) | 52.8 fF, 50.7 fF |
| gu and g1, g1 and g2 (square-root cells' inputs) | 21.4 fF, 20.9 fF |
| xn1_g and xn2_g (NMOS mirror gates) | 88.5 fF |
| n1 and n2, v1 and v2 | 27.4 fF, 48.8 fF |

Grounding these 19 capacitors alone took the low range's floor from -35.1 dB to -51.3 dB at tt, keeping 10 % of each gave -48.7 dB, and keeping 25 % gave -45.3 dB. The first six alone (drains, PMOS mirror gates and cell inputs) gave -45.8 dB. The matched units of the three cells stand in one-dimensional runs, so their tracks of the same role run side by side. The redrawn core must keep these nets of neighbouring cells apart, or shield them with a supply track, to a few fF each. The V3 node (port y2) also takes 42.8 fF from xs2_c and 24.7 fF from xk1_tail, which matters less now that V3 is capacitive.

### V3 without a lead

The first-order section forms no Q and its integrator has at most 3.5 degrees of excess phase, so V3 needs no lead. srd_pole now holds its state on `pole_cap`, which is `state_cap` without the four lead segments, since `state_cap` is also drawn in the core. With the core extracted (commit df6a6f3 with the stopband row, `signoff sim signoff/orisrd.toml ac ratio step --corner tt,ss_cold,ff_hot -j 2`, and `function model` at the three corners):

| Corner | Range | Stopband | f-3dB | Step overshoot | Selectivity | Section Q (model bench) |
|---|---|---|---|---|---|---|
| tt | 100 kHz | -47.49 dB | 99.35 kHz (94.62 kHz) | 11.9 % (9.7 %) | 55.1 dB | 0.99 |
| tt | 25 kHz | -51.12 dB | 24.89 kHz (24.31 kHz) | 10.8 % (9.8 %) | 67.1 dB | 0.98 |
| ss_cold | 100 kHz | -47.98 dB | 82.60 kHz (78.44 kHz) | 10.8 % (8.7 %) | 56.8 dB | 0.92 |
| ss_cold | 25 kHz | -52.42 dB | 20.95 kHz (20.45 kHz) | 10.5 % (9.5 %) | 72.4 dB | 0.96 |
| ff_hot | 100 kHz | -47.91 dB | 122.03 kHz (116.71 kHz) | 14.1 % (11.6 %) | 54.7 dB | 1.10 |
| ff_hot | 25 kHz | -51.86 dB | 29.80 kHz (29.12 kHz) | 10.8 % (9.7 %) | 63.2 dB | 0.99 |

Figures in parentheses are those of commit 16d5b6b. The bandwidth ratio is 3.99, 3.94 and 4.09 at tt, ss_cold and ff_hot (3.89, 3.83 and 4.01 before). V3 now lags by up to 3.5 degrees where its lead gave it 6.7 degrees of net lead at tt, so f-3dB rises by 2 % to 5 % and the step overshoot by up to 2.5 points. The largest f-3dB is now 123.7 kHz (ff_hot, high range, 1.2 V) against 125 kHz, and the largest overshoot 14.1 % against 15 %. The model agrees within 0.62 % (model bench at the three corners). The nodesets were written again (`make nodesets JOBS=2`), since the lead's inner nodes are gone. At tt (`signoff sim signoff/orisrd.toml thd noise supply psrr standby startup loops --corner tt`, same commit) every row of those benches is met: THD -62.3 dBc, noise 607.9 uVrms, supply current 39.7 uA and 28.5 uA, start-up 64.7 us to 85.1 us, out rising at most 146.6 mV above in, loop overshoot at most 4.6 %. Supply rejection at 1 MHz rose from 17.0 dB and 17.8 dB to 21.0 dB and 21.5 dB. The offset, range-change, recovery, pulse and ramp benches were not run on this change, nor these benches at ss_cold and ff_hot.

### Lead of V1 and V2

One resistor sets the lead of both ranges (the switched capacitor adds in the low range), so the trade was run with 4, 3, 2, 1 and 0 of the four segments of each V1 and V2 lead kept (94, 70.5, 47, 23.5 and 0 kOhm), in copies of commit df6a6f3 with the segments shorted in `state_cap` and in the extracted netlist. Each copy ran `signoff sim signoff/orisrd.toml ac ratio step --corner tt,ss_cold,ff_hot` and `model --corner tt`, with `--schematic` and schematic nodesets for the schematic rows. Peaking is the largest gain less the gain at 1 Hz, and the ranges of each cell run from ss_cold to ff_hot.

| Core | Lead | f-3dB, 100 kHz | f-3dB, 25 kHz | Peaking, 100 kHz | Q at tt, 100 / 25 kHz | Overshoot, 100 kHz | Ratio | Stopband, 100 kHz | Stopband, 25 kHz |
|---|---|---|---|---|---|---|---|---|---|
| extracted | 94 kOhm | 82.6 to 122.0 kHz | 20.95 to 29.80 kHz | 0.15 to 0.51 dB | 0.99 / 0.98 | 10.8 to 14.1 % | 3.94 to 4.09 | -47.5 to -48.0 dB | -51.1 to -52.4 dB |
| extracted | 70.5 kOhm | 86.7 to 127.1 kHz | 21.45 to 30.50 kHz | 0.33 to 0.89 dB | 1.11 / 1.03 | 12.7 to 16.7 % | 4.04 to 4.17 | -48.2 to -48.7 dB | -52.6 to -54.1 dB |
| extracted | 47 kOhm | 90.9 to 132.1 kHz | 21.96 to 31.22 kHz | 0.62 to 1.41 dB | 1.25 / 1.08 | 14.9 to 19.6 % | 4.14 to 4.23 | -48.9 to -49.4 dB | -53.8 to -55.7 dB |
| extracted | 23.5 kOhm | 95.3 to 136.8 kHz | 22.50 to 31.95 kHz | 1.05 to 2.12 dB | 1.41 / 1.14 | 17.6 to 23.0 % | 4.24 to 4.28 | -49.3 to -50.0 dB | -54.8 to -57.3 dB |
| extracted | none | 99.6 to 141.1 kHz | 23.04 to 32.69 kHz | 1.66 to 3.04 dB | 1.60 / 1.20 | 20.9 to 27.0 % | 4.31 to 4.32 | -49.6 to -50.6 dB | -55.6 to -58.8 dB |
| schematic | 94 kOhm | 80.1 to 117.2 kHz | 21.43 to 30.62 kHz | 0 dB | 0.78 / 0.91 | 7.4 to 8.5 % | 3.74 to 3.83 | -46.1 to -49.6 dB | -53.4 to -61.0 dB |
| schematic | 70.5 kOhm | 84.4 to 123.5 kHz | 21.99 to 31.44 kHz | 0 to 0.01 dB | 0.89 / 0.96 | 8.6 to 10.0 % | 3.84 to 3.93 | -49.3 to -53.8 dB | -54.6 to -64.3 dB |
| schematic | 47 kOhm | 89.3 to 130.2 kHz | 22.59 to 32.29 kHz | 0.07 to 0.21 dB | 1.00 / 1.01 | 10.2 to 11.9 % | 3.95 to 4.03 | -52.6 to -59.0 dB | -55.3 to -66.6 dB |
| schematic | 23.5 kOhm | 94.6 to 137.3 kHz | 23.20 to 33.18 kHz | 0.24 to 0.51 dB | 1.12 / 1.06 | 12.1 to 14.1 % | 4.07 to 4.14 | -54.8 to -64.7 dB | -55.2 to -65.7 dB |
| schematic | none | 100.2 to 144.6 kHz | 23.85 to 34.10 kHz | 0.55 to 0.97 dB | 1.26 / 1.12 | 14.5 to 16.9 % | 4.20 to 4.24 | -54.8 to -64.4 dB | -54.3 to -63.2 dB |

The present core needs the whole 94 kOhm for a section Q near 1, and less lead gains at most 2.5 dB of stopband in the high range while f-3dB passes 125 kHz at ff_hot and the overshoot 15 %. The ratio rises by about 0.08 (extracted) to 0.11 (schematic) for each segment taken off and stays within 3.6 to 4.4 at every lead. The schematic reaches Q = 1.00 and 1.01 at about 47 kOhm, where its stopband is -52.6 dB worst, so once the redrawn core has the schematic's excess phase the lead can be halved. f-3dB then spans 89.3 kHz to 130.2 kHz and must be brought down by about 10 % with the bias resistor.

### Attempts at the stopband row

1. V3 without a lead (kept): -47.49 dB to -47.98 dB in the high range and -51.12 dB to -52.42 dB in the low range, against -50 dB.
2. Shorter leads on V1 and V2 in the extracted core: -48.2 dB to -50.6 dB in the high range from 70.5 kOhm to none, but f-3dB reaches 127.1 kHz to 141.1 kHz at ff_hot and the overshoot 16.7 % to 27.0 %, so none of them can be kept.
3. The 19 couplings of the table above grounded in a copy of the extracted netlist, with V3 without a lead and the 94 kOhm leads (ac bench at the three corners): -46.8 dB to -48.6 dB in the high range and -52.1 dB to -58.8 dB in the low range. The high range's floor is that of the V1 and V2 leads, as the schematic's -46.1 dB to -49.6 dB at 94 kOhm also shows.

The row is therefore listed in `signoff/pending` with its best figure, -47.49 dB. It can be met once the redrawn core needs about half the lead.

### Stopband with the quads and the 53 kOhm lead

With the core drawn in quads, the 53 kOhm lead on V1 and V2 and V3 on `pole_cap`, the row is met at every corner in both ranges (`signoff sim signoff/orisrd.toml ac ratio step model function --corner tt,ss_cold,ff_hot -j 6` on commit ce7e10d, core extracted, vin = 1.3 V):

| Corner | Stopband, 100 kHz | Stopband, 25 kHz | f-3dB, 100 kHz | f-3dB, 25 kHz | Section Q, 100 / 25 kHz |
|---|---|---|---|---|---|
| tt | -57.5 dB | -61.7 dB | 99.1 kHz | 24.84 kHz | 0.995 / 0.992 |
| ss_cold | -59.8 dB | -67.0 dB | 83.3 kHz | 20.95 kHz | 0.956 / 0.984 |
| ff_hot | -54.3 dB | -56.7 dB | 119.7 kHz | 29.66 kHz | 1.046 / 0.991 |

The same run gives a bandwidth ratio of 3.98 to 4.04, a step overshoot of 9.4 % to 13.5 %, selectivity of 54.6 dB at least, and the model within 0.37 % of the transistors. With V3 free of its lead, f-3dB in the high range sits about 4 % above the figures with the lead on every state (Lead resistor for the quads), so ff_hot keeps 5.3 kHz to the 125 kHz limit (120.4 kHz at vin = 1.2 V).

## Supply rejection

The psrr bench puts 1 V of ac on vdd while `in` is held through its 10 kOhm drive, and prints out against vdd at four frequencies and, as `psrr_min_db`, the least rejection from 1 kHz to 4 MHz. Before the changes below it gave, with the core extracted (`signoff sim signoff/orisrd.toml psrr --corner C --at range_hi=0,1` on commit 8fdec76 with the cells of 488e35b):

| Corner, range | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Least, 1 kHz to 4 MHz |
|---|---|---|---|---|---|
| tt, 100 kHz | 56.1 dB | 37.7 dB | 24.7 dB | 17.0 dB | 15.1 dB |
| tt, 25 kHz | 56.8 dB | 29.7 dB | 28.7 dB | 17.8 dB | 15.2 dB |
| ss_cold, 100 kHz | 56.3 dB | 37.4 dB | 28.4 dB | 16.4 dB | 14.5 dB |
| ss_cold, 25 kHz | 56.9 dB | 29.6 dB | 31.1 dB | 17.2 dB | 15.4 dB |
| ff_hot, 100 kHz | 52.3 dB | 38.4 dB | 21.0 dB | 17.7 dB | 15.7 dB |
| ff_hot, 25 kHz | 48.9 dB | 30.3 dB | 26.1 dB | 18.6 dB | 14.7 dB |

### Where vdd enters

The paths were found with small ac runs at tt in the high range, made from the psrr bench's own deck: the transfer from vdd to out, to each state and to the inner nodes, once as built and once with one mechanism taken out in a copy (for example a gate held at its operating point through a 1 GOhm and 1 F low-pass, a capacitor moved to the other rail, or a block's supply held still by a source of -1 V of ac in series with its supply pin). `python3 tools/supply_paths.py --corner tt --range hi [--schematic]` repeats the last kind for the blocks whose ports carry only currents or logic (cgm_bias, dc_servo, state_hold and vdd_detect), and tables out and each state against vdd. On the schematic of the core, as built:

| Node against vdd, tt, 100 kHz range, schematic | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 2.5 MHz | 4 MHz |
|---|---|---|---|---|---|---|
| out | -56.9 dB | -37.3 dB | -19.3 dB | -23.7 dB | -17.4 dB | -17.5 dB |
| V1 | -59.8 dB | -63.9 dB | -23.4 dB | -34.4 dB | -18.3 dB | -15.4 dB |
| V3 | -63.7 dB | -37.4 dB | -19.2 dB | -28.4 dB | -18.8 dB | -16.6 dB |
| vn of cgm_bias | -45.9 dB | -33.0 dB | -14.0 dB | -5.9 dB | -4.6 dB | -4.0 dB |
| ib_i0 | -54.0 dB | -43.9 dB | -27.0 dB | -35.6 dB | -44.4 dB | -48.2 dB |

The paths, largest first:

- The start pull-up of cgm_bias (xmp6, 0.3 um by 200 um) had its gate on vn and its channel at vdd. Its 60 um2 of gate coupled the supply into the reference loop, which amplified it, so vn took vdd at -14 dB and Ib moved by 45 %/V at 100 kHz. Every I0 and bias unit followed, and although the two terms of each node share I0, they reach the node through paths of different speed, so the difference stayed. With that gate held at its operating point, out against vdd fell from -37.3 dB to -48.9 dB at 10 kHz and from -19.3 dB to -41.4 dB at 100 kHz. This was the path near fc.
- The servo's input pair (four 10 um by 10 um devices a side) had its wells at vdd. Their channels coupled the supply through about 1 pF of gate onto outf, and through the 250 kOhm of xrout into out. With the pair's wells on their sources, out fell from -23.7 dB to -32.8 dB at 1 MHz and from -17.4 dB to -21.2 dB at 2.5 MHz.
- The state nodes take vdd above 1 MHz through the square-root cells, whose c and da nodes lag vdd (c at 0.89 and da at 0.87 of vdd at 2.5 MHz), so the Iy copies carry a current that the 94 kOhm lead turns into voltage. Most of the lag of da comes from the cells' compensation capacitor xcc, which returns to vss. On the schematic with the supply of cgm_bias and dc_servo held still, out took vdd at -21.7 dB at 2.5 MHz and -20.8 dB at 4 MHz, and with xcc returned to vdd as well at -28.1 dB and -28.5 dB.
- In the drawn core the wiring couples vdd-following nets onto the states: each square-root cell's c net carries 19 fF to 21 fF to V1 or V2 and up to 20 fF to n1, n2 and the V3 sink's input, vp1 carries 28 fF to the gate net of the V1 sink mirror, vp2 14 fF and en 18 fF to V2 (extracted netlist of the core). About 50 fF into a state node gives 30 nA/V at 100 kHz and -35 dB at out, and above the lead's zero the states take vdd at -9 dB to -14 dB from 1 MHz to 4 MHz.
- The output buffer does not pass the supply on its own. Its current source's gate vp1 follows vdd within 0.9 % up to 4 MHz. With the lead resistors shorted in a copy, out took vdd at -23.1 dB, -22.1 dB and -23.2 dB at 1 MHz, 2.5 MHz and 4 MHz while the states took it at -31 dB to -41 dB. With the servo's pair wells on their sources as well, out fell to -38.0 dB, -33.9 dB and -34.5 dB and followed V3. The path that looked like the buffer's was the servo's.
- Holding the supply of state_hold still changes out against vdd by at most 2.7 dB at any frequency, and holding that of vdd_detect by less than 0.1 dB (schematic, tt, high range, before the changes). i0_mirror is NMOS on vss, the PMOS level-shift mirrors already return their compensation to vdd, and the NMOS ones to vss, as their devices sit.

### Changes

- cgm_bias: xmp6's gate hangs on a copy of vn (xmp7 at a quarter of xmp1's current into xmn14, the unit device at a quarter of its current and four times its length). The copy is outside the reference loop and gives xmp6 the same gate level, so start-up is unchanged. It adds a quarter of Ib (about 0.13 uA) to the supply current and is off with en low.
- dc_servo: each side of the input pair has its wells on its own source (sa and sb).
- sqrt_cell's xcc was not moved at first. The cell belongs to the drawn core, and with its schematic no longer matching the layout the extraction loses the schematic's net names, so every bench stopped on its nodesets (`.nodeset syntax error` at the first node of the core). It was moved with the core's next drawing (Supply rejection of the drawn core).

After the changes, with the core extracted (`signoff sim signoff/orisrd.toml psrr --corner C --at range_hi=0,1`, commit 8fdec76):

| Corner, range | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Least, 1 kHz to 4 MHz |
|---|---|---|---|---|---|
| tt, 100 kHz | 61.5 dB | 41.6 dB | 24.6 dB | 20.8 dB | 18.7 dB |
| tt, 25 kHz | 56.3 dB | 40.0 dB | 38.0 dB | 24.4 dB | 18.3 dB |
| ss_cold, 100 kHz | 60.7 dB | 40.5 dB | 25.9 dB | 20.0 dB | 18.1 dB |
| ss_cold, 25 kHz | 56.3 dB | 38.4 dB | 38.9 dB | 23.1 dB | 18.2 dB |
| ff_hot, 100 kHz | 56.8 dB | 41.9 dB | 23.3 dB | 21.0 dB | 18.1 dB |
| ff_hot, 25 kHz | 48.4 dB | 40.3 dB | 36.6 dB | 25.3 dB | 17.9 dB |

The project row psrr_min (at least 30 dB at the three corners in both ranges) is not met, and its best figure is 17.9 dB (ff_hot, 25 kHz range). In the high range the extracted core stays near 24 dB at 100 kHz because of the wiring couplings above, which the schematic does not have.

### Other rows at tt after the changes

The benches that the changes bear on were run at tt with the core extracted (`signoff sim signoff/orisrd.toml BENCH --corner tt`, commit 8fdec76), and every row they judge is met:

| Bench | Figure | 100 kHz range | 25 kHz range | Clean-clone CI run of 19ba71c |
|---|---|---|---|---|
| ac | f-3dB | 94.5 kHz | 24.3 kHz | 94.6 kHz, 24.3 kHz |
| ac | gain at 0.1 fc | -0.14 dB | -0.05 dB | -0.15 dB, -0.05 dB |
| thd | THD, 100 mVpp at 10 kHz | -66.3 dBc | | -62.3 dBc |
| noise | 1 Hz to 1 MHz | 595 uVrms | | 594 uVrms |
| supply | supply current | 39.8 uA | 28.6 uA | 39.7 uA, 28.5 uA |
| step | overshoot | 9.4 % | 9.3 % | 9.7 %, 9.8 % |
| function | selectivity | 47.3 dB | 62.5 dB | 48.2 dB, 67.5 dB |
| loops | overshoot of the local loops | 4.5 % | 4.6 % | |

The copy of vn adds 0.1 uA of supply current. The selectivity of the 25 kHz range fell by 5 dB (at 250 kHz, out is 62.6 dB below its passband), which the run does not explain yet. It stays well above the specification's 40 dB. The offset, startup, ramp, recovery, rangechange, pulse and model benches were not run, and neither were the crossings. The servo pair's wells now sit on sa and sb, so the leakage that xmdum balances at 125 C runs into the pair's sources rather than into vdd, and its size should be checked on the offset bench at ff_hot.

### Attempts on psrr_min

1. The start pull-up of cgm_bias on a copy of vn. On the schematic at tt in the high range, out against vdd went to -48.8 dB at 10 kHz and -40.1 dB at 100 kHz, but stayed at -22.2 dB at 1 MHz and -17.3 dB at 2.5 MHz, so the least rejection stayed at 17.3 dB (17.4 dB before).
2. The servo pair's wells on their sources, with attempt 1. With the core extracted, the least rejection rose from 14.5 dB to 15.7 dB before, to 17.9 dB to 18.7 dB (table above), set by the states between 2 MHz and 4 MHz.
3. sqrt_cell's xcc returned to vdd in a copy, with attempts 1 and 2 as built, on the schematic at tt in the high range: out took vdd at -27.8 dB at 2.5 MHz and -28.5 dB at 4 MHz, so the least rejection was 27.8 dB, still under 30 dB. With the core extracted the cell change does not apply, and the extraction's net names are lost (see Changes).

Attempts 1 and 3 on the schematic came from ac runs of copies of the psrr deck at tt in the high range, made as described in Where vdd enters. Attempt 2 is the table above.

The remaining paths were in the drawn core: the lead resistors that make each state node resistive above 600 kHz, the wiring onto the states, and xcc. Shorting the leads in a copy of the schematic took the states to -31 dB to -42 dB above 1 MHz.

4. The core drawn in quads with the 53 kOhm lead, then xcc on vdd and the states kept clear of the nets that follow vdd in the drawing (next entry). The row is met at the three corners in both ranges, with 34.4 dB at least.

### Supply rejection of the drawn core

The figures of the attempts above came from the one-dimensional runs. Commit 908a8df joins those changes with the quads, the 53 kOhm lead and V3 on `pole_cap`, and there the row is already met, with 31.4 dB at least (before, in the table below). In the 100 kHz range the least rejection lies near fc (32.3 dB at 80 kHz, tt) and again near 2 MHz (32.5 dB), where V1 and V2 take vdd at -15 dB to -21 dB and out follows V3.

The couplings onto the states were read from `build/extracted/srd_biquad.spice` after `make layout`, as the sum of the coupling capacitors between a state net (V1, V2, the plates, idle nodes and lead segments of both state capacitors) and each other net except vss. The largest came from the spine, where the columns of V1, V2 and en stood side by side over about 200 um to 410 um:

| Net onto the states | 908a8df | Final |
|---|---|---|
| en (follows vdd) | 38.7 fF, 38.5 fF of it onto V2 | 2.3 fF |
| vdd | 21.5 fF, 15.8 fF of it onto xk1's idle node | 11.1 fF |
| range_b, range | 10.8 fF, 6.5 fF | 4.9 fF, 4.1 fF |
| tsrc and tail of the keepers | 14.2 fF | 9.0 fF |
| c of xsu and xs1 | 5.8 fF each | 5.8 fF each |
| V1 onto V2 | 73.5 fF | 1.6 fF |
| vn1 (quiet bias line) | 0.8 fF | 34.9 fF |

Each change was first tried on a copy of the psrr deck at tt with the extracted netlist edited. Returning xcc of the three square-root cells (and of the one in `srd_pole`) to vdd took out against vdd at 2.5 MHz from -32.9 dB to -36.3 dB in the 100 kHz range and from -35.3 dB to -39.3 dB in the 25 kHz range, with V1 from -18.5 dB to -21.2 dB, but left the least rejection near fc at 32.6 dB. Grounding the en coupling as well raised it to 35.0 dB in the 100 kHz range and 35.1 dB in the 25 kHz range. Grounding every coupling onto the states raised neither, so above 1 MHz out follows V3 and near fc in the 25 kHz range it follows paths outside the core.

The changes kept, in this order:

1. sqrt_cell's xcc returns to vdd, where MA and the Iy diode sit (commit 7005337). In the ac bench (ff_hot, 100 kHz range) it gives the same f-3dB to seven digits, because both rails are ac ground there.
2. The spine ends with in, vn1, V1, vss and V2 (commit 8df388b). vn1 takes vdd at -51 dB to -54 dB, and in is held by its drive.
3. V1, V2 and the state capacitors' plates and idle nodes keep a free track on either side in every channel (commit d34a06f).
4. The lead segments go from 26 um to 27 um, 53.4 kOhm to 55.4 kOhm (commit 000d306), as the next paragraph explains.

After the second change the model bench gave a section Q of 1.058 at ff_hot in the 100 kHz range, against 1.05, and 0.966 and 1.007 at ss_cold and tt. The 73.5 fF between the V1 and V2 columns had been lowering Q, and putting it back in a copy of the extracted netlist took f-3dB at ff_hot from 120.8 kHz back to 118.5 kHz. Q falls by about 0.005 for each kOhm of lead (Lead resistor for the quads), so the 2 kOhm of 27 um segments put it back in the middle of its window. The chain measures 55.4 kOhm at tt and 27 C (operating point of the chain alone).

Supply rejection with the core extracted, before at commit 908a8df and after at commit cc10d3d (`signoff sim signoff/orisrd.toml psrr --corner tt,ss_cold,ff_hot -j 2`):

| Corner, range | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Least, 1 kHz to 4 MHz |
|---|---|---|---|---|---|
| tt, 100 kHz, before | 60.6 dB | 40.8 dB | 32.6 dB | 33.3 dB | 32.3 dB |
| tt, 100 kHz, after | 61.0 dB | 41.3 dB | 36.3 dB | 35.3 dB | 34.9 dB |
| tt, 25 kHz, before | 54.4 dB | 37.3 dB | 44.9 dB | 35.7 dB | 34.0 dB |
| tt, 25 kHz, after | 54.4 dB | 37.7 dB | 44.7 dB | 38.7 dB | 35.1 dB |
| ss_cold, 100 kHz, before | 59.7 dB | 39.7 dB | 33.9 dB | 33.0 dB | 32.3 dB |
| ss_cold, 100 kHz, after | 60.1 dB | 40.3 dB | 36.3 dB | 35.3 dB | 35.0 dB |
| ss_cold, 25 kHz, before | 53.8 dB | 36.1 dB | 44.5 dB | 35.4 dB | 33.9 dB |
| ss_cold, 25 kHz, after | 53.9 dB | 36.4 dB | 44.3 dB | 38.6 dB | 34.4 dB |
| ff_hot, 100 kHz, before | 56.7 dB | 41.4 dB | 31.4 dB | 33.6 dB | 31.4 dB |
| ff_hot, 100 kHz, after | 56.7 dB | 41.8 dB | 35.5 dB | 35.5 dB | 35.2 dB |
| ff_hot, 25 kHz, before | 48.1 dB | 37.9 dB | 44.6 dB | 36.0 dB | 33.7 dB |
| ff_hot, 25 kHz, after | 48.1 dB | 38.1 dB | 44.5 dB | 38.9 dB | 34.9 dB |

The row psrr_min is met at the three corners in both ranges, with 34.4 dB at least (ss_cold, 25 kHz range). After the first two changes alone it was 35.0 dB to 36.2 dB. The free tracks of the third cost up to 1.1 dB near fc in the 25 kHz range, because the couplings they removed partly cancelled the path from outside the core there. They are kept, because grounding every coupling gives 33.8 dB at tt in that range, so the figure no longer rests on an accident of the drawing. The stretch rows at 40 dB are still missed at 10 kHz in the 25 kHz range (36.4 dB to 38.1 dB), at 100 kHz in the 100 kHz range (35.5 dB to 36.3 dB) and at 1 MHz (35.3 dB to 38.9 dB). They need the paths outside the core near fc and a quieter V3 above 1 MHz.

The wiring of the shared nodes is unchanged (`make wiring` at commit 000d306): 17.6 fF to 19.4 fF on the PMOS mirrors' gate nodes, 50.9 fF and 51.0 fF on the NMOS ones and 39.3 fF to 39.7 fF on the c nodes. V1 and V2 carry 147.6 fF and 121.6 fF. The core's own sign-off (`signoff run signoff/srd_biquad.toml -j 2`, commit 000d306) ends SIGNOFF PASS, with DRC and LVS clean, the planted fault caught and f0 of 82.6 kHz, 95.0 kHz and 109.6 kHz at ss_cold, tt and ff_hot.

The other rows, with the core extracted and the nodesets regenerated (`signoff sim signoff/orisrd.toml ac ratio step thd function model psrr --corner tt,ss_cold,ff_hot -j 2`, commit cc10d3d), are all met. The stretch rows f3db_hi_stretch and f3db_lo_stretch are missed at ss_cold and ff_hot, as before.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f3db_hi | 75 kHz to 125 kHz | 99.40 kHz | 83.41 kHz | 120.28 kHz |
| f3db_lo | 18.75 kHz to 31.25 kHz | 24.85 kHz | 20.93 kHz | 29.69 kHz |
| f3db_hi_input_range, 1.2 V and 1.5 V | 75 kHz to 125 kHz | 99.10 kHz, 100.97 kHz | 82.20 kHz, 85.76 kHz | 120.97 kHz, 119.59 kHz |
| f3db_lo_input_range, 1.2 V and 1.5 V | 18.75 kHz to 31.25 kHz | 24.47 kHz, 26.06 kHz | 20.41 kHz, 22.38 kHz | 29.55 kHz, 30.23 kHz |
| bw_ratio | 3.6 to 4.4 | 4.00 | 3.98 | 4.05 |
| section_q, 100 kHz / 25 kHz | 0.95 to 1.05 | 0.997 / 0.991 | 0.956 / 0.981 | 1.048 / 0.988 |
| stopband, 100 kHz / 25 kHz | -50 dB | -57.3 dB / -60.3 dB | -60.1 dB / -60.7 dB | -53.5 dB / -60.3 dB |
| step_overshoot, largest | 15 % | 11.4 % | 10.7 % | 12.7 % |
| thd | -30 dBc | -68.4 dBc | -61.9 dBc | -78.1 dBc |
| function, least | 40 dB | 57.7 dB | 60.5 dB | 53.8 dB |
| passband_gain, both ranges | -0.3 dB to +0.3 dB | -0.12 dB, -0.04 dB | -0.09 dB, +0.04 dB | -0.19 dB, -0.14 dB |
| model_f3db, 100 kHz / 25 kHz | -5 % to +5 % | +0.19 % / +0.05 % | +0.13 % / +0.06 % | -0.15 % / +0.02 % |

Against the stopband entry (Stopband with the quads and the 53 kOhm lead, commit ce7e10d), f-3dB in the 100 kHz range is 0.3 % to 0.5 % higher, and the stopband at ff_hot in that range is 0.8 dB higher (-53.5 dB against -54.3 dB), because the longer lead leaves a larger flat gain above its zero. The noise, supply, standby, offset, startup, loops, ramp, recovery, rangechange and pulse benches were not run on these changes, nor `make ripple`, the crossings or the full sign-off of the filter.

## Ripple on the supply and on the input

`make ripple` (`tools/ripple.py` running `benches/ripple.sp` under `ripple/orisrd.toml`) starts the filter from its operating point, lets out settle from the alive step, and then puts 100 mVpp at 1 MHz or 2.5 MHz on vdd, or on the drive of in, for one run each. It prints the move of the mean of out - in from before the tone to the end of the run (each mean over 10 us), the same move at four fifths of the run, the ripple at out and at in, the lowest supply and whether the servo's hold was re-armed. A move within 2 mV, a change of less than 0.2 mV over the last fifth and no re-armed hold are required.

The run lasts five of the servo's slow time constants after the tone starts, 1 ms in the 100 kHz range and 4.3 ms in the 25 kHz range (about 200 us and 860 us). A move that follows one time constant then changes by about 1.2 % of its size over the last fifth, so a move of up to 17 mV reads as settled by the rule. The time step is capped at a twelfth of the tone's period. A run at 1 MHz in the 100 kHz range takes about 5 minutes of CPU and one at 2.5 MHz about 10, and the low range four times as long. Note that the 10 kOhm drive and the 5 pF pin load attenuate a tone on in to about 94 mVpp at 1 MHz and 76 mVpp at 2.5 MHz, which the table gives.

On commit 2c39e2e with the core extracted, where the cells are those of 8fdec76 (`make ripple JOBS=1`, and the same deck by `signoff sim` on a copy of `ripple/orisrd.toml` under another name for the runs that were cut short):

| Corner, range | Tone | Move of out - in | At four fifths | Ripple at out | Ripple at in | Lowest vdd | Hold re-armed |
|---|---|---|---|---|---|---|---|
| tt, 100 kHz | 1 MHz on vdd | -0.07 mV | -0.06 mV | 9.3 mVpp | | 3.25 V | no |
| tt, 100 kHz | 2.5 MHz on vdd | -0.05 mV | -0.04 mV | 5.8 mVpp | | 3.25 V | no |
| tt, 100 kHz | 1 MHz on in | +0.01 mV | -0.03 mV | 0.42 mVpp | 94.0 mVpp | 3.30 V | no |
| tt, 100 kHz | 2.5 MHz on in | -0.04 mV | -0.09 mV | 1.36 mVpp | 76.3 mVpp | 3.30 V | no |
| tt, 25 kHz | 1 MHz on vdd | -0.02 mV | -0.03 mV | 6.2 mVpp | | 3.25 V | no |
| tt, 25 kHz | 1 MHz on in | -0.01 mV | -0.05 mV | 0.28 mVpp | 93.9 mVpp | 3.30 V | no |
| tt, 25 kHz | 2.5 MHz on vdd | -0.01 mV | -0.01 mV | 11.2 mVpp | | 3.25 V | no |
| tt, 25 kHz | 2.5 MHz on in | -0.01 mV | -0.06 mV | 0.98 mVpp | 75.6 mVpp | 3.30 V | no |
| ss_cold at 3.05 V, 100 kHz | 1 MHz on vdd | -0.08 mV | -0.07 mV | 10.3 mVpp | | 3.00 V | no |
| ss_cold at 3.05 V, 100 kHz | 2.5 MHz on vdd | -0.06 mV | -0.05 mV | 6.6 mVpp | | 3.00 V | no |
| ss_cold at 3.05 V, 100 kHz | 1 MHz on in | +0.01 mV | -0.03 mV | 0.43 mVpp | 93.6 mVpp | 3.05 V | no |
| ss_cold at 3.05 V, 100 kHz | 2.5 MHz on in | -0.06 mV | -0.07 mV | 1.49 mVpp | 76.3 mVpp | 3.05 V | no |

No run re-armed the hold. At ss_cold with a 3.05 V supply the ripple's troughs reach 3.00 V, and the supply detector's ok stayed high throughout. Every move settled and stayed within 0.1 mV, where the same deck on the cells before the changes of Supply rejection gave +7.68 mV (+7.54 mV at four fifths) and 14.5 mVpp at out for 1 MHz on vdd at tt in the 100 kHz range (`signoff sim ripple/orisrd.toml ripple --corner tt --at range_hi=1 --at ripple_vdd=1 --at ripple_f=1meg` on commit 8fdec76 with the cells of 488e35b). The ripple at out for a tone on vdd, 5.8 mVpp to 11.2 mVpp at tt, is what the rejection above gives. The 2.5 MHz runs of the 25 kHz range took 28 minutes of CPU each.

## Constant current in the output buffer

The output buffer's current used to step from ten bias units (high range) to seven (low range) at every range edge, which moved the follower's VSG and with it V3 by about 23 mV for good and by 50 mV on the way. Seven units in both ranges met range_change_state but put the buffer's pole in the high range at 1.93 MHz at tt and 1.68 MHz at ss_cold, below 20 fc, and taking the three units off vp1 also changed the bias line's load (48.2 mV at ff_hot). The buffer now carries ten units in both ranges, with the range switch and the out_buffer's range port removed. Both forms were reviewed before the change was built (design review, Review of the buffer's range switch). The reviewed runs on commit 6a0ad22 with the change give a largest state move of 30.1 mV, 27.2 mV and 43.6 mV and settle_tau of 13.3, 16.7 and 11.3 at tt, ss_cold and ff_hot (`signoff sim signoff/orisrd.toml rangechange --corner tt,ss_cold,ff_hot -j 2`), against 85.5 mV, 67.5 mV and 126.5 mV before, and the low range's supply at tt rises from 28.32 uA to 29.08 uA, which leaves 0.9 uA to the 30 uA row. That reserve must cover any later change, so f-3dB is better trimmed by the capacitors than by the bias resistor, whose current goes as 1/R squared.

## Overload recovery at ss_cold

The clean-clone CI run of commit 40541a6 (`CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`) took 18.9 minutes and 130.3 core-minutes, with SIGNOFF PASS for srd_biquad, but SIGNOFF FAIL for orisrd: 31 of 33 spec items passed, and two recovery runs at ss_cold in the low range stopped with "timestep too small" at node in (the loss of Cause of the timestep failures). The recovery deck now keeps trtol 1 for its own runs, as the range-change deck does, and `signoff sim signoff/orisrd.toml recovery --corner ss_cold -j 2` then gives all four figures, 35.4 us to 101.8 us. The whole CI was not run again after this change.

## Section Q over the passives and temperature

The clean-clone CI run of commit 5389ba1 (`CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`) gave a section Q of 1.05006 at ff_hot in the 100 kHz range, against at most 1.05, and 0.95834 at ss_cold: the row was met only by the rounding of earlier runs. The drift was split with the model bench at extra corners in a scratch configuration that includes `signoff/orisrd.toml` (`signoff sim build/qsplit.toml model --corner C --at range_hi=1`, core extracted, 100 kHz range), each changing one factor from tt at 3.3 V and 27 C:

| Factor | Low end | Q | High end | Q |
|---|---|---|---|---|
| temperature | -40 C | 0.982 | 125 C | 1.013 |
| process | ss | 1.006 | ff | 0.995 |
| resistors | wcs | 0.991 | bcs | 1.010 |
| MIM capacitors | wcs | 0.976 | bcs | 1.028 |
| both passives | wcs | 0.969 | bcs | 1.039 |

The sign-off corners pair ss, -40 C and wcs passives (ss_cold) and ff, 125 C and bcs passives (ff_hot), so the capacitors' and the temperature's parts add. A loop's excess phase at fc goes as fc over its parasitic pole, that is as the ratio of the parasitic capacitance to the state capacitor, while the lead's phase at fc is gm R, which the constant-gm bias holds at the ratio of the lead to the bias resistor. A smaller MIM capacitor therefore raises the excess phase and leaves the lead as it was, and no passive in the kit can make the lead follow 1/C of the MIM. The temperature part can be cut, by a lead whose resistance rises with temperature faster than the bias resistor's. Two ways were weighed:

- rhigh in the bias resistor (-2300 ppm/K) would give the lead the same relative rise and also cut the fall of f-3dB with temperature, but its corners of +-25 % against rppd's +-10 % widen the spread of f-3dB over the passives: with about a fifth of the bias resistor in rhigh, the estimate puts ff_hot near 126 kHz. Not tried in a circuit.
- rsil in the lead (+3100 ppm/K, corners +-14 %) changes nothing but the lead. Kept.

The tries, each on the extracted core with the model bench at the corners named:

1. In a copy of the extracted netlist, the four 27 um rppd segments of each lead shortened to 22.6 um (46.5 kOhm) and 650 um of rsil added before the plate (8.8 kOhm at 27 C): Q of 0.994 at tt, 0.986 at -40 C and 0.996 at 125 C, and 0.961 at ss_cold and 1.033 at ff_hot. The temperature part fell from 0.031 to 0.010. f-3dB fell by about 2.3 % at every corner, because the rsil's own capacitance (about 30 fF for each lead) and its wiring add to the plate.
2. Drawn: 28 rsil segments of 22.6 um in a chain of their own beside the rppd chain of each state (`layout/srd_biquad.py`, DRC and LVS clean): 0.993, 0.961 and 1.032 at tt, ss_cold and ff_hot, 0.985 and 0.995 at -40 C and 125 C.
3. The state capacitors 2 % smaller (fixed 44.3 um, switched 40.15 um square), to put back f-3dB, and every segment at 22.4 um: 1.000, 0.967 and 1.040. Q rose by about 0.007, more than the 0.5 kOhm of lead alone gives, because the smaller capacitor also raises the excess phase.
4. Kept (commit 918e79b): the rppd segments back at 22.6 um (46.5 kOhm), the rsil segments at 22.4 um (8.9 kOhm), the smaller capacitors.

The kept form, with the nodesets regenerated (`signoff sim signoff/orisrd.toml model ac --corner tt,ss_cold,ff_hot -j 4` and `ratio step thd function psrr` at the same corners, commit 918e79b):

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| section_q, 100 kHz / 25 kHz | 0.998 / 0.994 | 0.965 / 0.988 | 1.038 / 0.987 |
| f3db_hi | 97.8 kHz | 82.5 kHz | 117.4 kHz |
| f3db_lo | 24.62 kHz | 20.80 kHz | 29.30 kHz |
| stopband, worst | | | -53.7 dB (100 kHz range) |
| bw_ratio | | 3.97 | 4.01 |
| step_overshoot, largest | | | 12.6 % |
| psrr_min, least | | 33.7 dB (25 kHz range) | |

Every row of those benches is met. At the split corners (same scratch configuration, commit 918e79b) Q is 0.990 at -40 C and 1.001 at 125 C, 1.005 at ss and 0.994 at ff, 0.989 and 1.010 at the resistors' corners and 0.976 and 1.026 at the capacitors'. The window keeps 0.015 below ss_cold and 0.012 above ff_hot.

The cost is in f-3dB's own drift: the lead now takes Q down as the part warms, so f-3dB falls a little faster with temperature (103.8 kHz at -40 C against 93.0 kHz at 125 C at tt, a ratio of 1.116 against 1.106 before). The crossings (`signoff sim crossings/orisrd.toml ac --corner ss_cold_bcs,ss_cold_wcs,ff_hot_3v0_wcs,ff_hot_3v0_bcs -j 4`, commit 918e79b) give 123.1 kHz and 31.16 kHz at ss_cold_bcs and 76.5 kHz and 18.91 kHz at ff_hot_3v0_wcs at 1.3 V, against 123.1 kHz and 31.01 kHz, 77.1 kHz and 18.90 kHz before. With the input at 1.5 V, ss_cold_bcs gives 126.4 kHz and 33.34 kHz, outside the window (the crossings' input range had not been run before, so whether it missed before is not known).

The offset bench solved its operating point with the supply at zero but the input already at 1.3 V. In the CI run of commit 5389ba1, 14 of its 180 seeded runs reached that point only by ngspice's transient fallback (each then gave its figure from the transient start-up that follows, but a figure after a fallback is not one). The input now rises from 0 V with the supply, through the deck's own tone source, and three of those runs (tt, samples 16 and 8 in the high range and 25 in the low range), repeated with only the operating point, converged by Newton's method where the unchanged deck fell back.

### Ripple on the final core

`make ripple` was repeated on commit e453063, whose circuits are those of 918e79b (`python3 tools/ripple.py --jobs 4 --corner tt`, and `--corner ss_cold_3v05 --range hi --jobs 2` in a clean clone of the same commit, core extracted):

| Corner, range | Tone | Move of out - in | At four fifths | Ripple at out | Ripple at in | Lowest vdd | Verdict |
|---|---|---|---|---|---|---|---|
| tt, 100 kHz | 1 MHz on vdd | -0.04 mV | -0.04 mV | 1.70 mVpp | | 3.25 V | met |
| tt, 100 kHz | 2.5 MHz on vdd | -0.04 mV | -0.04 mV | 1.51 mVpp | | 3.25 V | met |
| tt, 100 kHz | 1 MHz on in | -0.02 mV | -0.01 mV | 0.10 mVpp | 92.8 mVpp | 3.30 V | met |
| tt, 100 kHz | 2.5 MHz on in | -0.08 mV | -0.13 mV | 0.02 mVpp | 73.7 mVpp | 3.30 V | met |
| tt, 25 kHz | 1 MHz on vdd | 0.00 mV | 0.00 mV | 1.26 mVpp | | 3.25 V | met |
| tt, 25 kHz | 2.5 MHz on vdd | -0.00 mV | -0.00 mV | 1.22 mVpp | | 3.25 V | met |
| tt, 25 kHz | 1 MHz on in | -0.02 mV | -0.11 mV | 0.04 mVpp | 92.8 mVpp | 3.30 V | met |
| tt, 25 kHz | 2.5 MHz on in | -0.13 mV | -0.23 mV | 0.01 mVpp | 74.2 mVpp | 3.30 V | met |
| ss_cold at 3.05 V, 100 kHz | 1 MHz on vdd | -0.04 mV | -0.04 mV | 1.70 mVpp | | 3.00 V | met |
| ss_cold at 3.05 V, 100 kHz | 2.5 MHz on vdd | -0.04 mV | -0.04 mV | 1.44 mVpp | | 3.00 V | met |
| ss_cold at 3.05 V, 100 kHz | 1 MHz on in | -0.03 mV | -0.23 mV | 0.07 mVpp | 92.9 mVpp | 3.05 V | not settled |
| ss_cold at 3.05 V, 100 kHz | 2.5 MHz on in | -0.09 mV | -0.14 mV | 0.02 mVpp | 73.7 mVpp | 3.05 V | met |

No run re-armed the hold. The one case the rule calls not settled moved by 0.20 mV over its last fifth, within 0.25 mV of zero. The same case run for 2 ms instead of 1 ms (`signoff sim ripple/orisrd.toml ripple --corner ss_cold_3v05 --at range_hi=1 --at ripple_vdd=0 --at ripple_f=1meg --at t_run=2m`, same clone) gives a move of -0.04 mV, -0.09 mV at four fifths, and reads as settled. The ripple at out for a tone on vdd fell from 5.8 mVpp to 11.2 mVpp (entry above, cells of 8fdec76) to 1.2 mVpp to 1.7 mVpp, as the supply rejection near 35 dB at 1 MHz gives. The 25 kHz range at ss_cold was not run, as before.

### Ripple on the resized circuits

`make ripple JOBS=8` on commit ae555fa, whose circuits are those of 1785ba4 (core extracted):

| Corner, range | Tone | Move of out - in | At four fifths | Ripple at out | Ripple at in | Lowest vdd | Verdict |
|---|---|---|---|---|---|---|---|
| tt, 100 kHz | 1 MHz on vdd | -0.04 mV | -0.04 mV | 1.98 mVpp | | 3.25 V | met |
| tt, 100 kHz | 2.5 MHz on vdd | -0.04 mV | -0.04 mV | 1.81 mVpp | | 3.25 V | met |
| tt, 100 kHz | 1 MHz on in | -0.04 mV | -0.25 mV | 0.14 mVpp | 90.7 mVpp | 3.30 V | not settled |
| tt, 100 kHz | 2.5 MHz on in | -0.07 mV | -0.12 mV | 0.08 mVpp | 73.6 mVpp | 3.30 V | met |
| ss_cold at 3.05 V, 100 kHz | 1 MHz on vdd | -0.05 mV | -0.04 mV | 1.95 mVpp | | 3.00 V | met |
| ss_cold at 3.05 V, 100 kHz | 2.5 MHz on vdd | -0.05 mV | -0.05 mV | 1.73 mVpp | | 3.00 V | met |
| ss_cold at 3.05 V, 100 kHz | 1 MHz on in | -0.06 mV | -0.19 mV | 0.11 mVpp | 92.7 mVpp | 3.05 V | met |
| ss_cold at 3.05 V, 100 kHz | 2.5 MHz on in | -0.08 mV | -0.12 mV | 0.06 mVpp | 73.6 mVpp | 3.05 V | met |
| tt, 25 kHz | 1 MHz on vdd | 0.00 mV | 0.00 mV | 1.37 mVpp | | 3.25 V | met |
| tt, 25 kHz | 2.5 MHz on vdd | 0.00 mV | -0.00 mV | 1.37 mVpp | | 3.25 V | met |
| tt, 25 kHz | 1 MHz on in | -0.04 mV | -0.06 mV | 0.07 mVpp | 92.0 mVpp | 3.30 V | met |
| tt, 25 kHz | 2.5 MHz on in | -0.04 mV | -0.11 mV | 0.03 mVpp | 73.8 mVpp | 3.30 V | met |

No run re-armed the hold, and no move reaches 0.1 mV. The case that the rule calls not settled was run for 2 ms instead of 1 ms (`signoff sim ripple/orisrd.toml ripple --corner tt --at range_hi=1 --at ripple_vdd=0 --at ripple_f=1meg --at t_run=2m`, and the same deck run again by ngspice with the deck's own t_run set to 2 ms, which gave the same figures). Its 10 us windows read the same in both runs: out - in is -0.13 mV just before four fifths of either run (0.9 ms and 1.7 ms) and +0.08 mV at either end (1.1 ms and 2.1 ms). So it does not drift. It wanders by about 0.2 mV between those windows, and the rule reads that as not settled in both runs. The case stays a listed miss in `signoff/pending`; `make ripple` is not run in CI. The ripple at out for a tone on vdd rose from 1.2 to 1.7 mVpp to 1.4 to 2.0 mVpp, in line with the supply rejection near 34 dB at 1 MHz (characteristics table).

### Clean-clone CI of the rsil lead

The clean-clone CI run of commit 918e79b ended SIGNOFF PASS for both configurations in 19.7 minutes and 133.6 core-minutes, with the section Q at 0.965 to 1.038 and no offset run reaching its operating point by the transient fallback. The run of commit 0ef25da, whose circuits are the same, gave the same values in 21.9 minutes and 150.8 core-minutes. Every bench took about 12 % more CPU in the second run, so the CI's CPU time varies by that much on this machine for the same work.

## f-3dB over every crossing, and the supply current over the input range

### The faults

The crossings configuration gained the corners that pair fast transistors with -40 C and slow ones with 125 C (section Crossings). On the circuits of commit 31c479f, with the core extracted, `python3 tools/crossings.py --bench ac --jobs 8` gave f-3dB from 73.1 kHz (ss_hot_3v0_wcs, 1.5 V input) to 139.5 kHz (ff_cold_3v6_bcs, 1.5 V) in the high range and from 18.48 kHz to 37.74 kHz in the low range, a spread of 1.91 against the window's 1.67, so no re-centring could close it. The same commit's supply rows at tt (`signoff sim signoff/orisrd.toml supply --corner tt --at range_hi=0,1 --at vin=1.2,1.3,1.5`) gave 25.06 uA, 29.08 uA and 39.03 uA in the 25 kHz range at 1.2 V, 1.3 V and 1.5 V input, against 30 uA, and 51.0 uA at 1.5 V in the 100 kHz range.

### Causes

The drift was split in decks of the bias core, the I0 mirror and one converter with its mirror and square-root cell, at fixed passives (copies of the cells, not kept in the project):

- Temperature. The constant-gm bias sets gm = 2(1 - 1/sqrt(K))/R only for devices in strong inversion. Its 0.3u by 10u units ran near moderate inversion, so the gm it gave the converters was 12.7 % higher at -40 C than at 125 C at tt. The rppd bias resistor's own coefficient adds about 3 %, and the body effect of the converters and cells about 3.7 %, in the same direction.
- Input level. The converter's effective beta, read as its current against (V - VT)^2, rose from 1.2 V to 1.5 V input by 11 % at -40 C, 6 % at 27 C and 2.5 % at 125 C, so f-3dB rose with the input most in the cold, where the fast corner already sat high. In the 25 kHz range the square-root cells' gain at their small current was 0.93 of the high range's, which the switched capacitor's ratio had absorbed, and it moved with the corner.
- Supply current. In the 25 kHz range at tt and a 1.5 V input the 39.0 uA split into 9.1 uA of fixed current (bias, I0 mirror, ls_bias, output buffer, servo), 15.0 uA in the PMOS level-shift mirrors and 14.9 uA in the square-root cells. The mirrors and cells copy the four converters' current, which follows (beta/2)(V - VT)^2 at the input level and does not switch with the range.

### Changes

- cgm_bias: unit and K devices 1u by 90u, whose overdrive of about 1 V makes Ib rise with temperature as fast as the converters' beta falls; the bias resistor 2917 squares (16 segments of 91.15 um) to re-centre f-3dB; the PMOS mirror 3u by 10u for drain headroom at 125 C and 3.0 V; the start-up sense stack and vn copy lengthened to keep their currents.
- sq_input: converter 0.3u by 20u with 30 kOhm of rppd in its source. Half the beta with twice the I0 gives the same gm at half the converter current, and the degeneration flattens the law over the input range (about 5 % rise at -40 C instead of 11 %).
- i0_mirror: each cell output two units wide, so I0 is 2 Ib in the high range and Ib/2 in the low range; the gate-line switches 30 um long (see below).
- ls_mirror_p: mirror devices 1u by 2u, so the gate node stays fast at the converters' 0.15 uA to 0.5 uA; 2u by 4u doubled the fall of the section Q with input level.
- sqrt_cell: units 1.4u by 6u, which keep the Iy follower of the V2 cell, draining into V3, saturated at 125 C and 3.0 V with a 1.5 V input.
- state_cap and pole_cap: lead 46.3 kOhm (four rppd segments of 18 um and the rsil fifth), fixed capacitor 41.8 um square and pole capacitor 40.65 um square, to set the section Q and the bandwidth ratio with the new loop currents.
- vdd_detect: its resistor follows the new V(nr), and two 4u by 4u MIM capacitors on its output nodes (see below).

### Attempts

Each was run with the ac bench at the sign-off corners and the crossings (schematic, or extracted where named); the figure is the ratio of the highest to the lowest f-3dB in the high and the low range, against the window's 1.667.

1. A first variant, whose netlists were not kept: 1.714 and 1.658 on the schematic.
2. PMOS mirror devices 2u by 2u: 1.674 and 1.647. Converter degeneration of 50 kOhm, 40 kOhm and 30 kOhm was run; 30 kOhm was kept, and the figures of the other two were not kept.
3. Square-root cell units 9 um long, for a slower fall of gm: the V2 cell's Iy follower left saturation at ss_hot_3v0_wcs and f-3dB there collapsed. Not kept. A resistor in the bias's gate line was weighed and not built.
4. Kept: cell units 1.4u by 6u and mirrors 1u by 2u, 1.644 and 1.600 on the schematic, and 1.650 and 1.626 with the core extracted (section Crossings of every process, supply and temperature).

### Follow-on faults, and their fixes

- The supply detector tripped above 3.0 V hot, because its reference follows V(nr), which the new bias moved. Its resistor is now 16 rppd segments of 200 um. `python3 tools/vdd_detect_trip.py` gives 2.701 V at tt, 2.765 V at ss_cold, 2.870 V at ff_hot, 2.927 V at tt_hot_3v0, 2.868 V at ff_hot_3v0_bcs, 2.920 V at ss_cold_bcs, 2.529 V at ff_hot_3v0_wcs and 2.987 V at ss_hot_3v0_wcs, the last above the project's 2.95 V and listed in `signoff/pending`. Run at every corner of `crossings/orisrd.toml`, which the script now reads, on the circuits of commit 1785ba4 (`python3 tools/vdd_detect_trip.py --jobs 8`), ok also rises at 2.989 V at ss_hot_3v6_wcs, above 2.95 V, at 2.544 V and 2.545 V at ff_cold_3v0_bcs and ff_cold_3v6_bcs and at 2.655 V and 2.657 V at tt_cold_3v0 and tt_cold_3v6, below the 2.7 V that the sign-off corners are held to, and at 2.765 V to 2.929 V at the other crossings, the same in both ranges. The trip follows the supply little (2 mV from 3.0 V to 3.6 V) and V(nr) and the NMOS threshold much. A divider of four, and the comparator's device at 8u, 16u and 32u or in rhigh, each moved the trips further apart and were not kept. At ss_cold the detector's two high-impedance nodes gave NaN where the ramp crosses the trip; the two MIM capacitors hold them. Changes to the bias's start-up kick were tried first and did not remove the NaN; the kick is unchanged.
- range_change_state read 54.9 mV at ff_hot against 50 mV: the twice as wide I0 units doubled the gate line's capacitance, and the 60 um switches let it lag the edge. Switches of 30 um give 41 mV.
- The nodesets from the sign-off corners' power-up runs, with slopes in temperature and process, left ff at -40 C and 3.6 V without an operating point after the bias change. `tools/nodesets.py` now powers the filter up at every crossing as well, and each corner picks its own values by `corner_id`.
- With in at 1.3 V while the supply was still off, Newton's method failed in the startup bench's 1 us supply ramp and in the 10 ms ramp at tt, and ngspice fell back on a transient for the operating point. Both decks now bring in up from 0 V with the supply; `signoff sim signoff/orisrd.toml startup ramp --corner tt,ss_cold,ff_hot --at range_hi=0,1 -j 8` then ran with no fallback.

### Result

At tt with the core extracted (`signoff sim signoff/orisrd.toml supply --corner tt --at range_hi=0,1 --at vin=1.2,1.3,1.5 -j 6`) the supply current is 21.55 uA, 23.68 uA and 28.76 uA in the 25 kHz range and 35.50 uA, 38.30 uA and 44.70 uA in the 100 kHz range at 1.2 V, 1.3 V and 1.5 V input, within 30 uA and 55 uA. f-3dB lies in its window at every crossing (section Crossings of every process, supply and temperature).

The uncorrected path offset fell with the converters' longer devices and the slower loops: `python3 tools/path_offset.py --corners tt --jobs 2` (as `make path_offset` runs it, servo taken out of a copy, core from its schematic, 30 seeded samples) gives 24.7 mV sigma (mean +7.4 mV) in the 100 kHz range and 34.3 mV (mean +13.5 mV) in the 25 kHz range, every sample valued, against 28.9 mV and 48.4 mV before and the budget of 20 mV. The other corners were not run.

## Settling to the final level after a range change

The rangechange bench counts settling until out stays within 5 mV of its level just before the edge. After the edge out moves on to the new range's own level, whose offset differs. That was read from copies of the bench's deck at ff_hot and tt (from `signoff sim signoff/orisrd.toml rangechange --corner ff_hot,tt,ss_cold -j 3`, circuits of commit 25e4d30) with `wrdata` of out, in and range, in held at 1.5 V after its 0.2 V move at 410 us and the range period 760 us, so that the 25 kHz to 100 kHz edge at 1060 us comes 650 us after the move. At ff_hot out - in was +5.5 mV before that edge, dipped to -32.7 mV, and ended at -0.1 mV 200 us after it: out took 18.9 time constants to stay within 5 mV of that final level, and never came within 5 mV of its level before the edge. At tt the same edge took 6.5 time constants. On the bench's own edges the two counts differ by at most 1.0 time constant at tt, ss_cold and ff_hot, within each edge's window (100 us after a rise, 200 us after a fall).
