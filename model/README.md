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
| hi, lo | idd_a | A | supply current at vin_v; the transistors' supply current rises with the input level (at tt from 21.5 uA to 28.8 uA in the 25 kHz range and from 35.5 uA to 44.7 uA in the 100 kHz range over 1.2 V to 1.5 V, supply bench), and the model does not follow that |

A file may hold one range's set only. The model stops with `$fatal` when the file is missing, when a line does not read as `set name value`, when a name or set is unknown, when a set is partly given, and when `range` selects a set that the file does not hold.

## Running

You run the known-answer testbench with Icarus:

```
iverilog -g2012 -I model -o build/orisrd_tb.vvp model/orisrd.sv model/orisrd_tb.sv
vvp -n build/orisrd_tb.vvp +orisrd_parameters=tests/cases/butterworth.par
verilator --lint-only --timing -Wall model/orisrd.sv
```

The testbenches share one sine-magnitude task, `magnitude(frequency, level, amplitude, settle_ns, ratio)` in `orisrd_magnitude.svh`, which each includes inside its module, so Icarus needs `-I model`. The f-3dB and sweep testbenches also share the model instance and its pins, in `orisrd_harness.svh`. The task drives `in` with the sine around `level` for `settle_ns`, then returns the output's peak-to-peak over the next two periods over twice the amplitude. The known-answer and f-3dB testbenches let each tone run 10 of its own periods first.

On the ideal Butterworth set of `tests/cases/butterworth.par` it gives f-3dB of 100.0 kHz and 25.0 kHz and a step overshoot of 8.15 %, and it checks en low and a range change in a step. `tests/model_test.py` (part of `make test`) runs it, and checks that a garbled and a missing parameter file fail.

## Parameters from the transistors

The command bench `model` of `signoff/orisrd.toml` (`tools/model_bench.py`) makes the parameter file at each corner and range with the core extracted. It runs the whole transistor filter once in AC and reads each section at its own ports, where it has its bias blocks and its real load: f0 where the phase of V2 against the input passes -90 degrees and Q as the gain of V2 there over its DC gain, the pole where the gain from V2 to out falls 3 dB, and the DC gain from out over in. A transient from the same operating point gives the offset and the supply current, before the alive step, and a second transient with en falling gives the en-low current. It writes `orisrd.par` into the run folder, runs the model in Icarus (`model/orisrd_f3db_tb.sv`, which bisects for the level 3 dB under the gain at fc / 100), and prints the model's f-3dB beside the transistors' and `f3db_error_pct`, which row model_f3db holds within 5 %.

Run it at one corner with `make model_check RANGE=lo CORNER=ss_cold`. The parameter file is left in `build/model_check/RANGE-CORNER/spec/model/CORNER_range_hi_R/orisrd.par`, beside the bench's log, `command.log`.

Note that the sections are read inside the whole filter, not from separate section decks, so the servo's loop is closed around them as in use. The excess phase of the loops shows in the fitted Q and pole.

## Sweep

`orisrd_sweep_tb.sv` sweeps the model's magnitude response from 0.01 fc to 100 fc, with fc the nominal 100 kHz or 25 kHz, at `+points=N` log-spaced points a decade (10 by default). Each 10 mV tone runs 15 / fc before it is read, so that the start of a tone far above fc has died away. It bisects for f-3dB, 3 dB under the level at 0.01 fc as the f-3dB testbench does, and then steps the input by 50 mV and reads the overshoot over out's own settled step and the time to settle within 1 % of it. It prints `point FREQUENCY_HZ GAIN_DB` lines and the figures `f3db_hz`, `gain_0p1fc_db`, `gain_10fc_db`, `gain_100fc_db`, `overshoot_pct` and `settling_us`.

```
iverilog -g2012 -I model -o build/orisrd_sweep_tb.vvp model/orisrd.sv model/orisrd_sweep_tb.sv
vvp -n build/orisrd_sweep_tb.vvp +range=hi +orisrd_parameters=tests/cases/butterworth.par
```

On the ideal Butterworth set it gives -3.01 dB at fc, -60.00 dB at 10 fc, -119.6 dB at 100 fc (against -120.0 dB: at 10 MHz the 10 ns step leaves 10 points a period), 8.15 % overshoot and 15.0 us to settle in the high range. `tests/model_test.py` checks these figures on one point a decade.

`make model_sweep` (`tools/model_sweep.py`) runs the model bench at tt, ss_cold and ff_hot in both ranges with `signoff sim signoff/orisrd.toml model --corner CORNER --at range_hi=1,0 -j 2 --out build/model_sweep/sim/CORNER`, so that the core is extracted, then this testbench on each of the six parameter files. It writes `build/model_sweep/model_sweep.csv` (the figures, the parameters and each miss) and `build/model_sweep/response.csv` (the points), prints a table with every miss of the specification's limits, and draws `doc/model_sweep.png` (`tools/model_sweep_plot.py`, from the response CSV). It exits with 1 when a run, a parameter file or a figure is missing, and with 0 otherwise, misses included, which it prints. `--no-sim` sweeps the parameter files of the last run again. The record is in `doc/datasheet.md` (section Model sweep).
