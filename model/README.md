# orisrd real-number model

`orisrd.sv` is a real-number SystemVerilog model of the filter. It integrates the state equations of the second-order section and the first-order section with Heun's method at a fixed step, so its response follows the sections' own w0, Q and pole rather than ideal integrators. The extra Q that the excess phase of the transistor loops gives is what moves f-3dB, and the model carries it as the term w0 (1/Q - 1) (V1 - V2) in the equation of V1.

    dV1/dt = w0 (U - V2) - w0 (1/Q - 1) (V1 - V2)
    dV2/dt = w0 (V1 - V2)
    dV3/dt = wp (V2 - V3)
    out    = vin + gain (V3 - vin) + offset

## Pins

| Pin | Type | Direction | Function |
|---|---|---|---|
| in | real | input | filter input in volts |
| out | real | output | filter output in volts, 0 V (vss) while en is low |
| range | logic | input | 1 selects the 100 kHz parameter set, 0 the 25 kHz set |
| en | logic | input | 1 runs the filter; 0 holds the states and drives out to vss |
| idd | real | output | supply current in amperes of the selected set, or the en-low current |

A range change switches the parameter set and keeps the states.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| PARAMETER_FILE | "" | path of the parameter file; the plusarg `+orisrd_parameters=PATH` overrides it |
| STEP_NS | 10.0 | integration step in ns |

The parameter file is plain text with one `set name value` line each, and `#` starts a comment line. The set is `hi`, `lo` or `all`.

| Set | Name | Unit | Meaning |
|---|---|---|---|
| all | vin_v | V | input level at which gain and offset were taken, and the states' start value |
| all | idd_off_a | A | supply current with en low |
| hi, lo | f0_hz | Hz | natural frequency of `srd_biquad` |
| hi, lo | q | | Q of `srd_biquad` |
| hi, lo | pole_hz | Hz | pole of `srd_pole` |
| hi, lo | gain | | DC gain, in to out |
| hi, lo | offset_v | V | out - in at vin_v |
| hi, lo | idd_a | A | supply current |

A file may hold one range's set only. The model stops with `$fatal` when the file is missing, when a line does not read as `set name value`, when a name or set is unknown, when a set is partly given, and when `range` selects a set that the file does not hold.

## Running

You run the known-answer testbench with Icarus:

```
iverilog -g2012 -o build/orisrd_tb.vvp model/orisrd.sv model/orisrd_tb.sv
vvp -n build/orisrd_tb.vvp +orisrd_parameters=tests/cases/butterworth.par
verilator --lint-only --timing -Wall model/orisrd.sv
```

On the ideal Butterworth set of `tests/cases/butterworth.par` it gives f-3dB of 100.0 kHz and 25.0 kHz and a step overshoot of 8.15 %, and it checks en low and a range change in a step. `tests/model_test.py` (part of `make test`) runs it, and checks that a garbled and a missing parameter file fail.

## Parameters from the transistors

The parameters are to be taken at each corner from block runs with the core extracted: w0 and Q from an AC run of `srd_biquad` with its bias blocks and next-stage load (as `benches/biquad.sp`, f0 where the phase of V2 passes -90 degrees and Q as the gain there), the pole from an AC run of `srd_pole`, and gain, offset and supply current from short transients. The command bench that does this and holds the model's f-3dB to the transistors' (row model_f3db) is not built yet, so no transistor-derived parameter file exists.
