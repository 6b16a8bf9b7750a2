# orisrd

orisrd is a third-order Butterworth low-pass filter built in the square-root domain on the sg13_hv MOS devices of IHP SG13G2. It is the anti-alias stage of a power-management chip's telemetry channel, between a current-sense amplifier and the ADC. The `range` pin selects a bandwidth of 100 kHz or 25 kHz, and the filter draws tens of microamps from one 3.0 V to 3.6 V supply over -40 C to 125 C.

A Q = 1 second-order section (`srd_biquad`, the drawn core) is cascaded with a first-order section (`srd_pole`) that holds the output buffer inside its loop. Each state is a voltage on a grounded MIM capacitor. V1 and V2 sit behind a 46.3 kOhm lead resistor (37.4 kOhm of rppd and 8.9 kOhm of rsil), whose zero cancels the excess phase of the loops and whose rsil part follows that excess phase as it grows with temperature, while V3 has none, because the first-order section forms no Q and its node must stay capacitive above 1 MHz. Each term of the state equations is a current 2·sqrt(I0·Ix) from a stacked PMOS translinear loop sized 1:1:2:2, where Ix is the square-law current of an NMOS converter whose gate is the state voltage, with 30 kOhm of rppd in its source to flatten its law over the input range. A constant-gm bias makes gm track 1/R of its rppd resistor, so f-3dB tracks the rppd and MIM product, and its long units hold that gm over temperature. The range pin switches I0 by 4:1 and each state capacitor by 2:1. A DC servo compares `out` with `in` and corrects the first state, so that the DC accuracy rests on one matched pair. It runs fast until about 250 us after en, and for a while after each range edge and input overload, and slowly otherwise. At start-up the path is enabled only once the bias lines are up, and its states are held at their levels (V1 and V2 at `in`, V3 one follower VSG below it) for about 15 us more, so that `out` starts near `in`.

## Block diagram

```
in --10k-- sq_input(U) -> ls_mirror_p -> sqrt_cell(U) --+--> V1 [state_cap] -> sq_input -> ls_mirror_p -> sqrt_cell(V1) --+--> V2 [state_cap]
                                                         |                                                                  |
                          ls_mirror_n <- sqrt_cell(V2) <-+---------------- sq_input(V2) <- V2 ------------------------------+
                                                                                                                            |
V2 terms --> V3 [pole_cap]  --> out_buffer --> out (2 pF)      sq_input(out) -> ls_mirror_p -> sqrt_cell(Vo) --> V3 sink
in, out --> dc_servo --> Is into V1
range, en --> ctl      cgm_bias --> i0_mirror (I0 to each cell, servo biases)      cgm_bias --> ls_bias (mirror biases, current limit)
bgood, vp1 --> state_hold --> run (path enable), release (states and servo)
```

## Results

The figures below come from the sign-off run of the clean-clone CI run of commit 1785ba4 (`CI=true HOME=$(mktemp -d) bash .ci/run`, 28.6 minutes on 8 cores, SIGNOFF PASS for both configurations), with the core drawn and extracted, that is from `signoff run signoff/orisrd.toml` with the core as extracted by Magic. The characteristics table of `doc/datasheet.md` is generated from the same run by `make datasheet` (`tools/datasheet.py --values` with that run's `values.csv`), so refresh both after each full run. The typical corner is tt models, 3.3 V, 27 C and typical passives. Every figure is at a 1.3 V input unless its row names another level. No run of the sign-off reached its operating point by ngspice's transient fallback. The items still open are in `signoff/pending`.

| Figure | Limit | 100 kHz range, tt (ss_cold to ff_hot) | 25 kHz range, tt (ss_cold to ff_hot) | Bench |
|---|---|---|---|---|
| f-3dB | 75 to 125 kHz / 18.75 to 31.25 kHz | 95.6 kHz (78.2 to 121.8 kHz) | 24.0 kHz (19.7 to 30.4 kHz) | ac |
| f-3dB at 1.2 V and 1.5 V input | as f-3dB | 97.4 and 93.1 kHz (77.0 to 124.6 kHz) | 24.3 and 23.6 kHz (19.6 to 30.8 kHz) | ac |
| Bandwidth ratio | 3.6 to 4.4 | 3.98 (3.97 to 4.01) | | ratio |
| DC gain | -1.5 to +0.5 dB | +0.002 dB (up to +0.011 dB) | +0.004 dB (up to +0.039 dB) | ac |
| THD, 100 mVpp at 10 kHz | -30 dBc (stretch -40 dBc) | -66.1 dBc (-66.0 dBc worst; -62.9 dBc worst at 1.2 V and 1.5 V input) | | thd |
| Output noise, 1 Hz to 1 MHz | 1 mVrms | 666 uVrms (851 uVrms worst) | | noise |
| Supply current, 1.3 V input | 55 uA / 30 uA | 38.3 uA | 23.7 uA | supply |
| Supply current, 1.2 V and 1.5 V input | 55 uA / 30 uA | 35.5 uA and 44.7 uA | 21.5 uA and 28.8 uA | supply |
| Selectivity, 0.1 fc against 10 fc | 40 dB | 55.6 dB (50.5 dB worst) | 59.7 dB (58.7 dB worst) | function |
| Step overshoot, 50 mV | 15 % | 10.8 % (11.9 % worst) | 9.5 % (9.6 % worst) | step |
| Offset, mean +-3 sigma of 30 samples | +-15 mV | all 180 runs valued from a transient start-up; -3.6 mV to +2.7 mV | -4.4 mV to +6.8 mV | offset |
| Start-up of every seeded part (project row) | 200 us | 37.5 us to 126.2 us | 61.9 us to 154.7 us | offset |
| Rise of out above in during start-up (project row) | 600 mV | 400 mV (400 mV worst) | 105 mV (246 mV worst) | startup |
| Gain at 0.1 fc (project row) | -0.3 to +0.3 dB | -0.14 dB (-0.20 dB worst) | -0.04 dB (-0.09 dB to +0.01 dB) | ac |
| Stopband, 10 fc to 10 MHz, 1.3 V input (project row) | -50 dB | -55.6 dB (-50.5 dB worst); with a 1.2 V input -49.1 dB at ff_hot, which misses -50 dB | -59.1 dB (-58.4 dB worst); -57.4 dB at ff_hot with a 1.2 V input | ac |
| Section Q (project row) | 0.95 to 1.05 | 0.996 (0.973 to 1.031) | 0.985 (0.978 to 0.986) | model |
| Least supply rejection, 1 kHz to 4 MHz (project row) | 30 dB | 33.6 dB (33.4 dB worst) | 31.6 dB (31.0 dB worst) | psrr |
| State move at a range change (project row) | 50 mV | 36.2 mV at tt, 44.5 mV worst, both edges | | rangechange |
| Settling after a range change, to within 5 mV of out's level before the edge (project row) | 20 time constants | 7.0 at tt, 10.6 worst; to out's final level, 18.9 at ff_hot in a held-input case (design notes) | | rangechange |
| Recovery after 1 ms of overload (project row) | 200 us | 14.7 us to 49.7 us | 61.7 us to 105.8 us | recovery |
| Supply current with en low (project row) | 100 nA | 8.8 nA (48.9 nA at ff_hot) | | standby |

The stopband row is held at a 1.3 V input; its figures at 1.2 V input come from the ac runs that the same CI run makes for the f-3dB input-range rows.

The core alone signs off (`signoff run signoff/srd_biquad.toml`: DRC, LVS, extraction, its section row and its layout fault all pass). The uncorrected path offset, with the servo taken out, is 24.7 mV sigma in the 100 kHz range and 34.3 mV in the 25 kHz range at tt (`python3 tools/path_offset.py --corners tt`, schematic of the core, recorded in `doc/design_notes.md`; the other corners were not run on the present circuits), against a budget of 20 mV. `make sim RANGE=hi CORNER=tt` repeats the ac, thd and supply figures.

![The drawn core, srd_biquad](doc/srd_biquad.png)

## Set up and run

On a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3 and `signoff` installed, clone the project and run:

```
bash .ci/run
make sim RANGE=lo CORNER=ss_cold
```

The first command installs what is missing and runs `make check`, the project's test command: the project's own tests, the drawing of the core, the whole sign-off run of both configurations and the list of open items. At its end it prints the core-minutes of each sign-off bench (`make bench_minutes`), then the wall time of the run and the CPU time of all its processes in core-minutes. The second simulates one range at one corner and prints f-3dB, DC gain, THD and supply current, each with its corner, range and source. The source is core extracted when the run's netlist of `srd_biquad` came from Magic, as it does in every run of `make sim`, and schematic otherwise. It exits with 0 once every run has completed and given its figure, and with 1 when a run fails or a figure is missing. Its runs are left in `build/sim/RANGE-CORNER`.

The project needs `signoff`, the sign-off tool of this workplace, which runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## CI run time

A CI run must stay within 160 core-minutes of user and system time, so that a machine of 2 cores finishes within CI's 120 minutes. The present circuits do not: the clean-clone CI run of commit 1785ba4 took 28.6 minutes on 8 cores and 198.9 core-minutes (user 11889 s, system 44 s, `/usr/bin/time -v`), a later run of the same circuits (commit 99dbce8, with the same values) took 25.8 minutes and 172.1 core-minutes (117.6 in the offset bench), and an earlier one (commit 25e4d30) took 47.4 minutes and 327.5 core-minutes, so the same work varies widely from run to run on this machine. This stands in `signoff/pending`. The circuits before the bias and converter resize took 133.6 to 155.6 core-minutes in three runs (commits 918e79b, 0ef25da and 2a8d156), with 93.0 core-minutes in the offset bench in the run of 0ef25da. The sign-off benches of the 1785ba4 run took these core-minutes (`make bench_minutes`), and the tests, the core's sign-off and the two planted faults took the rest:

| Bench | Runs | Core-minutes |
|---|---:|---:|
| offset | 192 | 122.3 |
| ramp | 6 | 13.3 |
| loops | 6 | 12.4 |
| recovery | 6 | 6.6 |
| startup | 12 | 6.3 |
| rangechange | 3 | 5.8 |
| model | 6 | 5.8 |
| pulse | 3 | 5.6 |
| function | 6 | 5.0 |
| thd | 9 | 2.3 |
| ac, step, supply, standby, ratio, psrr, noise | 44 | 5.1 |
| Total of the benches | 293 | 190.7 |

## Targets

| Command | What it does |
|---|---|
| `make sim RANGE=hi CORNER=tt` | ac, thd and supply benches at one corner and range (`RANGE=lo`, `CORNER=ss_cold` or `ff_hot` too), with the core extracted, in a table of figures with their corner, range and source (exit 1 when a run fails, a figure is missing or the run's netlist of the core is missing) |
| `make crossings` | ac (at 1.2 V, 1.3 V and 1.5 V input), thd, step, startup and loops in both ranges at the thirteen crossings of `crossings/orisrd.toml`, outside CI, with a table of every figure (exit 1 while one is missing) |
| `make check` | the project's own tests, the core's GDS, `signoff run` on `signoff/srd_biquad.toml` and then `signoff/orisrd.toml`, then `signoff/pending` |
| `make test` | the project's own tests alone (`tests/run`): bench measurements on an ideal filter, `make sim` with its reader, the readers of `make model_check` and `make bench_minutes`, the times that CI prints, and the supply detector's trip in a slow ramp |
| `make layout` | draws the core (`layout/srd_biquad.py`, GDS in `build/gds`), then its DRC, LVS and extraction |
| `make wiring` | runs `make layout`, then sums the extracted capacitance on each shared node of the matched groups (the mirrors' gate nodes and the square-root cells' c nodes, or every net with `NETS=all`) |
| `make picture` | redraws `doc/srd_biquad.png` from the GDS |
| `make model_check RANGE=hi CORNER=tt` | the model bench at one corner and range with the core extracted: the real-number model (`model/orisrd.sv`) with its parameters from the transistors, its f-3dB beside theirs with corner, range and source, and the verdict of signoff on each row of that range, so that the 25 kHz row `model_f3db_lo_window` is left out of a 100 kHz run (runs in `build/model_check/RANGE-CORNER`, exit 1 when the run fails or a figure is missing and 0 otherwise, a missed row included) |
| `make model_sweep` | the model's magnitude response from 0.01 fc to 100 fc and its step response at tt, ss_cold and ff_hot in both ranges, with parameters from new model bench runs (core extracted), outside CI: a table with every miss of the specification's limits, `build/model_sweep/*.csv` and `doc/model_sweep.png` (exit 1 when a run or a parameter file is missing) |
| `make plots` | redraws the datasheet's plots in `doc/` from new runs, outside CI (it draws with matplotlib, which you install with `python3 -m pip install matplotlib`; `make model_sweep` needs it for its picture too) |
| `make datasheet` | rewrites the characteristics table of `doc/datasheet.md` from the last `signoff run signoff/orisrd.toml` |
| `make path_offset` | the uncorrected path offset (servo taken out of a copy) on 30 seeded samples at each corner and range, outside CI |
| `make bench_minutes` | the core-minutes of each bench in the last `signoff run signoff/orisrd.toml`, largest first, from the modification times of each run's deck and log, since a run uses one core (`DESIGN=srd_biquad` for the run of the core, exit 1 when a run has no log or there is no run) |
| `make handover` | out - in at the end of the servo's fast mode against 3.6 ms to 4 ms after en (`benches/handover.sp` under `signoff/handover.toml`), 30 seeded parts at tt and ss_cold in the 25 kHz range, outside CI (exit 1 when a run gives no figure) |
| `make excess_phase` | the excess phase and unity-gain frequency of the integrators V1, V2 and V3 at fc, with the lead resistors shorted in a copy (`benches/excess_phase.sp`), schematic and extracted core at tt, ss_cold and ff_hot in both ranges, outside CI (`--leads kept` in `tools/excess_phase.py` gives the net phase with the leads; exit 1 when a run gives no figure) |
| `make ripple` | 100 mVpp at 1 MHz and 2.5 MHz on vdd and then on in, at tt in both ranges and at ss_cold with a 3.05 V supply in the 100 kHz range (`benches/ripple.sp` under `ripple/orisrd.toml`), outside CI: the settled move of the mean of out - in, the ripple at out, and whether a ripple trough re-armed the servo's hold (exit 1 when a tone moves out - in by more than 2 mV, has not settled, re-arms the hold or gives no figure) |
| `make nodesets` | powers the filter up at each corner and range and rewrites `benches/nodeset.inc`, naming the core's inner nodes as its extraction does |

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one leaf block per file, hand-written SPICE |
| `netlist/` | the sections `srd_biquad`, `srd_pole` and the top `orisrd` |
| `benches/` | plain ngspice testbenches, one per sign-off bench, with their shared scaffold and alive check |
| `ripple/` | the configuration of the ripple runs, which adds the ss_cold corner at 3.05 V and the ripple bench to `signoff/orisrd.toml` |
| `crossings/` | the configuration of the crossing runs, which adds to `signoff/orisrd.toml` the corners of the specification's supply and temperature ranges that the sign-off corners leave out (typical, slow with wcs and fast with bcs passives) and four with the passives crossed, each with its own nodesets (`corner_id`) |
| `signoff/` | the configurations of the filter (kind models) and of the core (kind analog), the locked limits and the pending list |
| `tests/` | bench measurement tests, their cases and the planted faults |
| `layout/` | the klayout.db script that draws the core, and the script of its picture |
| `model/` | the real-number SystemVerilog model and its testbenches (see `model/README.md`) |
| `tools/` | the nodeset generator, the supply detector's trip points (`tools/vdd_detect_trip.py`), the supply paths (`tools/supply_paths.py`), and the scripts behind `make sim`, `make crossings`, `make path_offset`, `make handover`, `make excess_phase`, `make ripple`, `make model_check`, `make model_sweep`, `make plots`, `make datasheet` and `make bench_minutes` |
| `doc/` | the datasheet, design review findings and design notes |

The operating point of the whole filter is hard for Newton's method to find from zero, so every bench that starts from an operating point includes `benches/nodeset.inc`, generated by `tools/nodesets.py` from power-up transients at each corner, and the configuration raises ngspice's iteration limit and adds a 1 TOhm shunt at every node. The benches run at ngspice's default truncation-error tolerance. Where Newton's method fails at a time point, the kit's compiled models restart from the failed iterate and give NaN, which ngspice reports as timestep too small at node in (design notes, Cause of the timestep failures). The path's power-up overshoot, which caused that in start-ups, is gone with the state hold. The range-change and ramp benches keep trtol = 1 in their own decks, because range edges and the 10 ms ramp still did it at the default.

## Testbenches

A bench deck includes the netlist, `benches/nodeset.inc` when it starts from an operating point, and `benches/scaffold.inc`. The scaffold holds what every bench shares: the default parameters (`range_hi`, `vdd`, `vin`, `fc`), the supply, range and en sources, the drive of `in` through 10 kOhm with real edges, the 2 pF load on `out` and the replica of the bias core. The deck adds its own signal source at node `tone` and its own analyses. Its header says how a deck moves the supply, en or range and where the alive step falls.

Every bench is built this way. The benches of the servo and of start-up (offset, startup, loops, recovery, ramp, rangechange and pulse) also load in with 5 pF, the pin capacitance of the driver.

Each deck runs its transient, then `source $ROOT/benches/alive.ctl`, and prints its figures only when the filter is alive. Alive means two things:

| Check | Printed as | Window |
|---|---|---|
| The bias core's reference current Ib against the current that closes the core's own loop | `alive_iref_ratio` | 0.5 to 1.5 |
| out follows a 20 mV step of in | `alive_step_ratio` | 0.5 to 1.5 |

The replica carries the core's Ib, read from node `xdut.xbias.nr` through a copy of its 2917-square rppd resistor. A unit device at Ib and a K device at Ib/4, with its source at nr and its bulk at ground as in the core, give VGS(unit) - VGS(K), which the core holds equal to Ib R. The ratio is (Ib R / (VGS(unit) - VGS(K)))^2, so it reads 1 where the loop is closed and follows the current at least linearly, with body effect included. It reads 1.0038 at tt, 1.0027 at ss_cold and 1.0033 at ff_hot in both ranges (startup and ramp benches, `signoff sim signoff/orisrd.toml startup ramp --corner tt,ss_cold,ff_hot --at range_hi=0,1`), and the bench tests show that half and double the current read 0.37 and 2.8 and print no figure.

Note that `source` replaces the deck that `reset` and `alterparam` reload, so a deck that changes a parameter and resets (ratio) keeps its transient plots and checks them after its last reset.
