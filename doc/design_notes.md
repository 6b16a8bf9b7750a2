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

- The beta-multiplier gave 0.40 uA instead of 0.57 uA at the planned 540 kOhm, because the K devices see body effect and run at a low overdrive. The resistor was set from simulated f-3dB instead, 2112 squares.
- bgood first went high the moment en rose, and later followed vdd while the mirror was starved in a slow ramp. The start node is now held high while disabled and a starved flag keeps bgood low.
- In the servo, long series stacks in the tail mirrors made the DC solve fail, a source-side range switch left a node floating at -40 C, diode clamps leaked at 125 C, and drain leakage of the large input pair at 125 C gave 1.2 mV of offset. Each was replaced: single narrow tail devices, drain-side switches, the transconductor's own output range as the clamp, and a longer lifted load with a dummy junction.
- Referencing the steering pair to the filtered input with the integrating capacitor to vss put about 27 % of the input signal into Is. The capacitor now returns to in.

## Operating point and transient failures in the benches

- Newton's method does not find the operating point of the whole filter from zero at most corners. Transient operating points were also tried (ngspice's optran); with a supply ramp they converge, but the result is the state at the end of the pseudo-transient and not a polished DC solution (41 mV apart between 100 us and 300 us at ss_cold, low range), so they cannot serve the offset bench. The benches therefore seed Newton with nodesets generated by tools/nodesets.py from power-up transients at each corner and range.
- A deck with a supply ramp stops with "timestep too small" at node in while the supply ramps through the input level, at some corners. Smaller time steps, trapezoidal integration, other tolerances and a capacitor at in did not remove it. The rows that depend on those runs are listed as open.

## Servo released too early at start-up

With the hold released as soon as bgood rose, the servo integrated the filter's own power-up transient, and its weakly biased pair was still settling once the tail boost went off. After en rose at tt in the high range out drifted to 18 mV below in and took 346 us to stay within 15 mV. With the input present before a 1 us supply ramp the integrating capacitor, which returns to in, started 1.3 V from its hold level, and out was still 110 mV to 140 mV off after 400 us.

Fix: the hold and the tail boost now last for a delay after bgood rises, made by about ib4/130 charging 120 fF, so about 25 us in the high range and four times that in the low range. Start-up is then 34 us to 197 us at the three corners (startup bench, signoff sim at tt, ss_cold and ff_hot), the slowest being tt in the low range with en rising.

## Layout of srd_biquad

The core is drawn by `layout/srd_biquad.py` from the kit's PCells (`make gds`, picture in `doc/srd_biquad.png` by `make picture`). Every device is placed in rows, each row with a channel of Metal2 tracks above it, one track per net, and a Metal1 stub from each terminal up to its net's track. Tracks of nets that several channels share run right to a Metal3 column of that net, and the ports are labelled on those columns. The MIM capacitors sit in two rows above the devices, with Metal5 stubs to Metal4 tracks in the same way. Matched units of the three square-root cells and level-shift mirrors are interleaved in mirrored runs (ABCCBA), with dummies at the ends of the matched rows. The script reads every device's w, l and count from `cells/*.spice` and `netlist/srd_biquad.spice`, and takes its pitches from the PCells' outlines, so a resize redraws without an edit.

The following failures were met while it was drawn.

- The pmosHV and nmosHV PCells draw no gate contact. The script extends the poly above the channel and places the contact 0.14 um clear of Activ (Cnt.e).
- ntap1 draws nBuLay around its Activ. Wells of different nets (the followers' wells on their own sources) are therefore kept 3.0 um apart, which covers NW.b1, NBL.c and NBL.d.
- A Metal3 column with a single via failed M3.d (minimum area). Every column is now at least 0.6 um long.
- A TopMetal1 strip placed at a fixed 0.11 um inside the MIM failed TM1.a, because the cmim PCell's TopMetal1 plate lies 0.11 um inside the MIM at 4 um, 0.48 um inside at 37.5 um and 0.05 um outside at 44 um. The strip is now aligned with the plate that the placed PCell drew.
- With the core extracted, every bench stopped with ".nodeset syntax error". ngspice stops on a `.nodeset` whose value is an expression and whose node does not exist, and extraction renames the core's inner nodes (`xbq.xsu.c` becomes `xbq.xsu_c`). The nodeset generator now leaves those nodes out, and writes `benches/nodeset_biquad.inc` for the section bench.
- The first floorplan raised Q of the section from about 1.07 (schematic, in the filter) to 1.58 at tt in the low range, with f0 down from 22.1 kHz to 19.6 kHz. Removing the wiring capacitance of single node groups from the extracted netlist showed the cause: about 230 fF of wiring on each cell's da node (i0u, i0v1, i0v2) against its own 50 fF compensation capacitor, which slows the MA-MB loop. Moving the square-root cells' rows and their capacitors next to each other cut it to 130 fF to 190 fF. The long Metal2 tracks to the spine still carry most of it.
