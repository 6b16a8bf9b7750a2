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
