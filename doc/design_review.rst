Design review findings
======================

The plan of orisrd was reviewed twice before design work started, and the built circuit's change to the architecture was reviewed once more. A fourth set of cases came from a further reading of the plan. Each finding below names the failing case in short, its severity, the fix taken (or why there is none) and the sign-off row or recorded run that covers it. Rows are those of ``signoff/orisrd.toml`` and its locked limits. A row still open is listed in ``signoff/pending``.

First and second review of the plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Mirror errors of 0.4 % to 0.7 % reach the input as tens of mV of offset, since each term carries about 2(Vin - VT)gm of DC.
     - blocker
     - A slow DC servo (dc_servo) corrects node V1. Only its PMOS pair is sized for matching.
     - offset (30 seeded samples, three corners, both ranges); loop_overshoot for the servo loop; f3db_hi and f3db_lo
   * - DR2
     - f-3dB reaches 125 kHz at the crossing of ss and -40 C with bcs passives.
     - major
     - Typical f-3dB centred near 96.5 % of fc by the bias resistor, with the excess phase included.
     - f3db_hi, f3db_lo at three corners; the crossing runs recorded in doc/design_notes.md
   * - DR3
     - Excess phase lifts f-3dB and step overshoot and pushes the bandwidth ratio past 4.4.
     - major
     - Mirrors compensated for speed, switched capacitor trimmed so that the ratio centres near 4.0.
     - bw_ratio, step_overshoot, f3db_hi, f3db_lo
   * - DR4
     - A model with ideal integrators misses the transistor f-3dB by 5 % to 12 %.
     - major
     - The model takes w0 and Q of srd_biquad and the pole of srd_pole from AC runs at the same corner.
     - model_f3db, the model bench at the three corners in both ranges, core extracted
   * - DR5
     - A dead bias passes the supply rows and a start-up time read against out's own final value.
     - major
     - Every bench checks the reference current against the bias formula and that out follows a 20 mV step, and prints no figure otherwise. start_us is read against in.
     - every bench's alive check; startup (supply_ramp 0 and 1); startup_slow_ramp
   * - DR6
     - The input range was benched at 1.3 V only.
     - major
     - Input range 1.2 V to 1.5 V, follower in weak inversion.
     - dc_transfer, f3db_hi_input_range, f3db_lo_input_range, thd_input_range
   * - DR7
     - A floating idle capacitor steps the states on a range change, and the U converter draws current with en low.
     - major
     - A keeper follower holds each idle capacitor at its state. The converter drains open with en.
     - range_change_state, range_change_settle; standby_current at tt and ff_hot
   * - DR8
     - Output offset depends on converters that are not matched in the drawn core.
     - minor
     - DC accuracy rests on the servo pair. Gradients are not simulated, which the datasheet will state.
     - offset; LVS of the drawn core once it exists (pending)
   * - DR9
     - The low range draws 24 uA to 27 uA against 23 uA booked.
     - minor
     - Budget of 27 uA in the low range.
     - supply_lo
   * - DR10
     - With en tied high and a fast supply ramp, the servo starts at its limit and misses 200 us.
     - blocker
     - The integrator is held at zero correction until en and bgood are both high. The path's own systematic offset is kept small.
     - startup (supply_ramp 0 and 1, both ranges, three corners)
   * - DR11
     - The servo's range falls to +-27 mV in the low range.
     - major
     - Transconductor bias 4:1 and steering bias 2:1 with the range.
     - offset at ss_cold, low range
   * - DR12
     - A fast servo crossing lifts the passband by 0.35 dB to 0.46 dB.
     - major
     - Crossing near fc/135 at tt.
     - step_overshoot; passband_gain
   * - DR13
     - The integrator winds up during an input overload, and a range change steps out.
     - major
     - The integrator is clamped and driven towards zero correction during overload. The 2:1 steering bias carries the correction across a range change.
     - overload_recovery; range_change_settle
   * - DR14
     - A fixed expected reference current judges ff_hot dead, and an offset-based alive check drops real samples.
     - minor
     - The expected current comes from the bias formula with beta measured on replicas in the same run. Aliveness never looks at the offset.
     - every bench's alive check; offset

Further cases from a reading of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pulsed input (1.5 V for 20 %, 1.2 V for 80 % at 250 kHz) is rectified by an overload detector and a weakly biased pair on the raw input, moving out by tens of mV.
     - major
     - The servo's pair and overload detector both read the input through a 25 kHz rppd and MIM low-pass.
     - pulsed_mean_error
   * - R2
     - A servo frozen through a long overload at 125 C drifts to its clamp and can stay in overload for ever afterwards.
     - major
     - During overload the integrator is driven towards zero correction instead of being frozen. The overload threshold sits above the correction range.
     - overload_recovery (both rails, both ranges); the runs from both clamp levels with a path offset of each sign were made on the servo alone
   * - R3
     - A part with 40 mV of path offset is still 32 mV off 200 us after start-up or a range change, because the servo's time constant is 200 us to 860 us.
     - major
     - Not built: a fast servo mode after bgood and after each range change. The path's systematic offset was cut below 1 mV at tt instead, which does not cover random offset.
     - startup, range_change_settle (open at ff_hot), startup_seeded (179 of 180 seeded parts within 200 us, the slowest 203.2 us at ss_cold in the low range)
   * - R4
     - A converter sinking directly from the loop leaves saturation at a 1.5 V input at ss_cold.
     - major
     - Each converter feeds the loop through a PMOS level-shift mirror held near vdd.
     - f3db_hi_input_range, f3db_lo_input_range, thd_input_range, dc_transfer

Review of the built architecture
--------------------------------

The change of the cell inputs (converter through ls_mirror_p into the follower side of the loop, I0 at the top device) was reviewed by hand calculation and short runs after the first cut had been simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At 3.0 V and 85 C to 125 C the term 2Iy - Ix folds back at large Vx, and the filter powers up into a second stable state with V1 near 2.1 V.
     - blocker
     - The PMOS mirrors clamp their outputs below the fold-back point.
     - startup, startup_slow_ramp, overload_recovery; power-up runs at 125 C and 3.0 V recorded in doc/design_notes.md
   * - F2
     - The bias difference in the level-shift mirrors gives a path offset of -11 mV to -54 mV, against the plan's 10 mV.
     - major
     - Cascoded bias devices at their references' drain voltages.
     - startup, offset, dc_transfer
   * - F3
     - The MA-MB loop of the square-root cell rings by 20 %.
     - major
     - 50 fF at da.
     - loop_overshoot (sqrt_cell loop), loop_overshoot_lo
   * - F4
     - Excess phase lifts f-3dB by 9 % to 16 % and the step overshoot near 15 %.
     - major
     - The PMOS mirror runs at 2 Ib with 24 fF of compensation instead of 150 fF. f-3dB is centred by the resistor with the lift included.
     - f3db_hi, f3db_lo, step_overshoot
   * - F4b
     - Output noise near 0.8 mVrms against a 0.7 mVrms target.
     - minor
     - Cascoded bias devices. No further change.
     - noise
   * - F5
     - gm is 0.80 to 0.86 of 1/R, so R cannot be set from 1/R.
     - major
     - R set from simulated f-3dB.
     - f3db_hi, f3db_lo
   * - F6
     - After R is corrected the low range sits low and fails at the ff, 125 C, wcs crossing.
     - major
     - Switched capacitor re-trimmed for a ratio near 4.0.
     - bw_ratio, f3db_lo; the crossing runs are not yet recorded
   * - F7
     - With en low the mirror gates and da float, and the supply current creeps to several uA.
     - major
     - en switches on every floating node.
     - standby_current at tt and ff_hot

Review of the first transistor-level cut (servo findings)
--------------------------------------------------------

The servo findings of the review of the first transistor-level cut, and of the review of the revised servo plan, were taken into the reworked dc_servo.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Overload judged from out - in holds a part with a large path offset at zero correction for ever.
     - blocker
     - Overload is judged from the filtered input alone, below about one NMOS VT or within about one PMOS VT of vdd. The steering tail is 2.4 ib2, for a correction range beyond +-140 mV at the resized core's gm.
     - offset (seeded, see ``signoff/pending``); overload_recovery; injected path offsets of +-100 mV and +-140 mV in both ranges at tt and ss_cold on the offset bench (``inject``), recorded in the design notes under Sizing for the resized core
   * - L2
     - The offset bench prints figures from ngspice's transient fallback.
     - major
     - The offset bench ramps the supply with en low and averages out - in once the servo has settled. Its operating point is solved with the supply at zero, where every node sits at ground, so it cannot fall back.
     - offset, dc_transfer, startup_seeded; the bench tests offset_sign and offset_start_time
   * - L3, S2
     - Start-up waits for the slow servo, and a weak-inversion pair slews.
     - major
     - A fast mode with a degenerated pair (triode PMOS in each source, time constant near 25 us) and a fast tail of 0.9 ib2 runs for about 250 us after each release, range edge and overload, and fades out with the timer ramp. The freeze after release covers the path's own power-up overshoot at tt.
     - startup; startup_seeded (open at ss_cold in the low range, one part of 180 at 203.2 us); loop_overshoot and loop_overshoot_lo in both modes, met at the three corners
   * - L6
     - Timestep too small at node in in the slow ramp and in seeded start-ups.
     - major
     - Found. After a failed Newton iteration the kit's compiled models restart from the failed iterate and return NaN, which ngspice reports at node in, the first node that it tests. The start-up pull-up of cgm_bias, a stack of twenty short devices whose inner nodes floated in the ramp, is one long device, and the configuration sets trtol = 1 so that time steps stay short through the start-up transients (design notes, Cause of the timestep failures).
     - startup_slow_ramp, offset and startup_seeded, dc_transfer, loop_overshoot_lo, overload_recovery: every run gives a figure in `signoff run signoff/orisrd.toml`
   * - S1
     - A wide path offset leaves V1 and V2 displaced, which costs headroom at the ends of the input range.
     - blocker
     - The core was resized for a path offset of 34 mV (high) and 54 mV (low) sigma at tt. The servo's range covers it, and its own headroom rests on the steering pair and the transconductor's output range. The PMOS mirrors' current limit clears a 4 sigma displacement at 1.5 V (L5).
     - dc_transfer at 1.2 V and 1.5 V; f3db_hi_input_range, f3db_lo_input_range; make path_offset
   * - S3
     - A frozen integrator whose capacitor returns to in is driven beyond the supply when in sits at a rail.
     - major
     - The integrating capacitor and the steering reference return to inh, a copy of inf that is held through overload. The transconductor's tail is cut during overload and its output is parked on inh until the delay after it ends.
     - overload_recovery at both rails, both ranges, three corners
   * - S4
     - The servo is released while the path cannot work yet in a slow ramp.
     - major
     - Release needs en, bgood and vok from vdd_detect, which compares vdd/3 with an NMOS VGS plus 0.93 V(nr) and trips at 2.85 V, 2.77 V and 2.82 V at ss_cold, tt and ff_hot. Either one dropping holds the servo again. A range edge disturbs the detector's bias, so vok drops for about 2 us and the servo's correction is cleared (open).
     - startup_slow_ramp; tests/vdd_detect_test.py; range_change_settle and the crossings in signoff/pending

Review of the first transistor-level cut (other findings)
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1 (path offset)
     - With the servo removed the path offset is 51 mV sigma at tt (high range), against a budget of 20 mV.
     - blocker
     - The core was resized (longer devices at a moderate area, bias units of 4u by 32u) and a lead resistor cancels the excess phase that this adds. Sigma fell to 30 mV (high range) and about 54 mV (low range) at tt. Three recorded attempts did not reach 20 mV without lifting f-3dB at ff_hot beyond what the lead resistor can follow. The budget stays open, and the servo's range is sized for the measured spread instead.
     - ``make path_offset`` (servo removed, 30 samples, three corners, both ranges), recorded in doc/design_notes.md; offset
   * - L4
     - The crossing of ff, 125 C and 3.0 V with wcs passives misses f-3dB in both ranges.
     - major
     - Not fixed. f-3dB was centred between ss_cold and ff_hot with the bias resistor (1808 squares), and the low range now gives 18.8 kHz there, but the high range gives 74.1 kHz. Its drift with temperature at fixed passives was not cut.
     - ``make crossings``, recorded in doc/design_notes.md; listed in signoff/pending
   * - L5
     - At 1.5 V and ss_cold f-3dB and THD miss, because the PMOS mirrors' current limit compresses the converter current.
     - major
     - The limit's replica carries Ib as intended, which puts the limit near 2.4 uA at ss_cold, above the 1.7 uA of a 1.5 V input with V1 displaced by 4 sigma and below the fold-back near 3.4 uA.
     - f3db_hi_input_range, f3db_lo_input_range, thd_input_range
   * - L7
     - The alive check's expected reference current leaves out the body effect of the K devices.
     - minor
     - The expected current comes from a replica of the core's own relation in the scaffold, and its ratio reads 1.02 to 1.03 at the three corners.
     - tests/bench_test.py (half-current, double-current and dead-bias cases)
   * - L8
     - ``make sim`` prints every bench's internals and ends with a make error.
     - minor
     - tools/sim.py prints f-3dB, DC gain, THD and supply current with the corner, range and source.
     - tests/sim_test.py, run by ``make test``
   * - L9
     - CI took 23 minutes before the drawn core and the model existed.
     - major
     - The pulse train and the overload recovery were shortened (1.2 ms and 290 us windows), and .ci/run prints the time of the run.
     - the CI log's time

Review of the resized core and the lead resistor
------------------------------------------------

The lead resistor on each state capacitor changed the architecture, so the resized core, the lead resistor and the reworked servo were reviewed once more, by hand calculation and schematic runs at the corners and crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The lead's phase is fixed by R gm, the same at every corner, so it cannot cancel a drift with temperature. The ff, 125 C, 3.0 V, wcs crossing gave 72.5 kHz and 17.8 kHz.
     - major
     - Not fixed. Cutting the drift belongs in the bias. The crossing stays listed.
     - ``make crossings``; signoff/pending
   * - A2
     - The ac bench at the ss, -40 C, 3.0 V, bcs crossing fell back to a transient operating point and landed on a state with V1 and V2 near vdd.
     - major
     - The fall-back came from the alive replica's diodes, which now have nodesets. A start-up from en at that crossing reaches the normal state. Whether a supply ramp can reach the other state was not settled.
     - ``make crossings`` (startup at every crossing); startup_slow_ramp
   * - A3
     - The servo's range, about 175 mV in the low range, is below 4 sigma of the low range's path offset (216 mV).
     - major
     - Sized again for the resized core (see the servo entries of doc/design_notes.md).
     - offset with ``inject``; offset and startup_seeded at every corner
   * - A4
     - At 1.5 V and ss_cold f-3dB fell to 63 kHz and 16.7 kHz after the resize.
     - major
     - Fixed by the current limit of L5 (79.4 kHz and 21.8 kHz with the core extracted).
     - f3db_hi_input_range, f3db_lo_input_range
   * - A5
     - "Timestep too small" at node in now stops offset start-ups with large offsets at ss_cold in the low range.
     - major
     - Fixed with L6: the NaN came from a failed Newton iteration during the states' swing, and trtol = 1 keeps the steps short there (0 of 30 runs stopped at ss_cold in the low range, against 6 of 30 with ngspice's default).
     - offset, startup_seeded, startup_slow_ramp

Checked and found sound in that review: the lead resistor's noise (752.8 uVrms at ff_hot with it, 814.4 uVrms without), its drop at 100 mVpp and 10 kHz (0.43 mV), the parasitic pole it forms (17 MHz to 35 MHz), the keeper and switch charge on the plate node, f-3dB at the three corners, and the CPU time of the offset runs.

Review of the drawn core and the datasheet
------------------------------------------

The landed filter, with the core drawn and the model and datasheet in, was read as netlists, layout and waveforms and measured on a clean clone, with its CI run timed for CPU. Rows still to be built say so and are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - CI took 59 minutes on 8 cores and 410 core-minutes of CPU, most of it in the offset bench's 192 start-ups at trtol = 1. A 2-core machine would need about 3.4 hours.
     - blocker
     - The states are held at the input until the bias lines are up (state_hold), so the path's power-up overshoot is gone and the benches run at ngspice's default tolerance. The pulse, function, startup and loops runs were shortened. The range-change and ramp benches keep trtol = 1. The clean-clone CI run of commit 19ba71c took 163.4 core-minutes, still 2 % over, which is listed in ``signoff/pending``.
     - the CPU time that ``.ci/run`` prints and the per-bench table of ``make bench_minutes``, in the README with their commit
   * - T2
     - The offset row read the servo's tail: the low range's mean was +5.1 mV to +9.3 mV at 0.65 ms to 0.75 ms after en and +0.4 mV at 4 ms.
     - major
     - A copy of the tail current charges a PMOS diode whose node px rises as the load's gate node falls, and 0.8 pF from px to tout returns that charge at the same pace, until a second timer takes it off tout well after the fade (in the slow mode it would feed a tenth of the input into the correction). The freeze and the fast mode are shorter, the fade ending 216 us to 285 us after en. The mean difference over 30 seeds in the low range is -0.41 mV at tt and -0.61 mV at ss_cold.
     - the offset row; ``make handover`` (30 seeds, tt and ss_cold, low range), recorded in the design notes
   * - T3
     - The stopband rises again to -33.5 dB to -37.7 dB near 2 MHz to 3 MHz, because each state node is its lead resistor above the lead's zero.
     - major
     - V3 holds its state on ``pole_cap``, without a lead, and the core drawn in quads needs only a 53 kOhm lead on V1 and V2. The response falls to -54.3 dB at worst from 10 fc to 10 MHz (design notes, Stopband with the quads and the 53 kOhm lead).
     - the project row ``stopband`` on the ac bench, three corners, both ranges
   * - T4
     - Supply rejection is 16.4 dB to 18.6 dB at 1 MHz, and 100 mVpp of ripple on vdd at 1 MHz moves the mean of out - in by +5.3 mV and more.
     - major
     - The start pull-up of cgm_bias hangs on a copy of vn, the servo pair's wells sit on their sources, the square-root cells' compensation capacitor returns to vdd, and the drawn core keeps V1 and V2 clear of the nets that follow vdd. The least rejection from 1 kHz to 4 MHz is 34.4 dB at worst (design notes, Supply rejection of the drawn core). On the core before its last drawing, 100 mVpp of ripple moved out - in by at most 0.1 mV (design notes, Ripple on the supply and on the input).
     - the project row ``psrr_min``, met at three corners in both ranges, core extracted; ``make ripple``
   * - T5
     - The core's matched units stand in one-dimensional runs, with 150 fF to 280 fF of wiring on each mirror gate node and 185 fF to 210 fF on each c node, and the section Q spreads from 0.92 to 1.10.
     - major
     - The matched groups are drawn as two-dimensional common-centroid quads with their shared nodes strapped inside the rows, and every mirror gate node and c node carries at most 51 fF. The lead resistor went from 94 kOhm to 53 kOhm for them. That left the section Q between 0.958 and 1.050 at three corners in both ranges, at the limit, because the capacitors' corner and the temperature both raise the loops' excess phase while the lead stays fixed; a sixth of the lead is now rsil, whose rise with temperature takes the temperature's part from 0.031 to 0.011, and Q lies between 0.965 and 1.038 (design notes, Section Q over the passives and temperature, commit 918e79b).
     - the wiring table and the tries of the lead in the design notes (Wiring of the shared nodes, Lead resistor for the quads, Section Q over the passives and temperature); the project row ``section_q`` on the model bench, 0.95 to 1.05 at three corners, both ranges, core extracted
   * - T6
     - The README's table and the datasheet named the CI run of an earlier commit, and the datasheet left the 10 ms ramp as not run.
     - minor
     - Both are taken from one clean-clone CI run of the final commit, which they name.
     - the README and ``doc/datasheet.md``
   * - T7
     - out reached about 2.2 V for about 50 us after en, which a comparator or an ADC on out would see.
     - minor
     - Fixed with T1. out now rises at most 40 mV to 192 mV above in, and the datasheet gives the bound at the three corners.
     - the project row ``startup_out_rise`` (at most 600 mV) on the startup bench at three corners, both ranges, en and supply ramp
   * - T8
     - ``make model_check RANGE=hi`` ended with a make error because its run was also judged against a low-range row, and ``make sim`` labelled figures of the extracted core "schematic".
     - minor
     - ``tools/model_check.py`` reads only the rows of the target's range, and both targets name the core as the run's netlist shows it.
     - ``tests/model_check_test.py`` and ``tests/sim_test.py`` in both ranges

Review of the repair plan
-------------------------

The repair plan for T1 to T7 was read once more against the specification, the plan and the landed netlists, hunting conflicts between the targets and the budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The offset window alone cannot meet the CPU target, since the other benches took about 126 core-minutes. The cost is the time step that trtol = 1 forced on every bench.
     - major
     - As T1: the overshoot is removed at its source, the default tolerance is back, and the longest runs are shorter.
     - the CPU time and per-bench table of a clean-clone CI run
   * - U2
     - A handover within 1 mV of the final value is out of reach for every part, because the two modes' nulls differ by mismatch.
     - major
     - The handover is judged by the mean over 30 seeds of the reading at its end less the reading at 4 ms, with its sigma recorded. On 30 seeded parts in the low range the difference is -0.41 mV (sigma 0.56 mV) at tt and -0.61 mV (sigma 0.46 mV) at ss_cold, so the offset window stays at 600 us and 650 us after en.
     - ``make handover`` at tt and ss_cold in the low range, recorded in the design notes
   * - U3
     - The stopband and the lead are one quantity, and one resistor sets both ranges' leads.
     - major
     - The uncompensated excess phase is recorded (``make excess_phase``), the low range's floor comes from couplings between nets of the same role in neighbouring cells of the drawn core, and V3 has no lead. The lead of V1 and V2 went to 53 kOhm with the quads, with Q held to 0.95 to 1.05 and the bandwidth ratio at 3.93 to 4.00 (design notes, Lead resistor for the quads).
     - the ``stopband``, ``section_q`` and ``bw_ratio`` rows
   * - U4
     - A rejection row up to 10 MHz cannot be met while a state node is a resistor.
     - major
     - The row binds from 1 kHz to 4 MHz, and V3 has no lead. It is met with 34.4 dB at worst.
     - ``psrr_min``
   * - U5
     - A ripple move read after 300 us catches only part of it, and a ripple trough at 3.05 V can re-arm the servo's hold.
     - major
     - ``make ripple`` runs each tone for five of the servo's slow time constants (1 ms in the high range, 4.3 ms in the low range) and requires a change of less than 0.2 mV over the last fifth. At tt in both ranges and at ss_cold with a 3.05 V supply in the high range every settled move lay between -0.08 mV and +0.01 mV, and no ripple trough re-armed the hold (design notes, Ripple on the supply and on the input). On the final core (commit e453063) the moves lie between -0.13 mV and 0.00 mV, one case at ss_cold settles only in a run twice as long, and no trough re-arms the hold (design notes, Ripple on the final core).
     - ``make ripple``, recorded with its figures

Review of the state hold
------------------------

The block that holds the states at the input until the bias lines are up (state_hold) changed the architecture, so its first form (V1 and V2 tied to in by transmission gates and V3 to vss until a delay after bgood, the servo released from the same signal) was reviewed once more by concrete cases, with decks written apart from the project's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - During the hold the path pushed 15.2 uA (ss_cold) to 27.1 uA (ff_hot) through the switches into in, which rose from 1.300 V to 1.452 V to 1.571 V behind 10 kOhm for about 27 us after every en rise, because the square-root cells sourced current into the states before the bias lines had brought up their sinks.
     - major
     - The path's cells are enabled (``run``) only once the bias lines are up, and the states are released about 20 us later. in now carries a few uA from the replica of H3 and moves by up to 40 mV for about 30 us, with a pulse of up to 0.19 V for about 1.5 us when the path is enabled in the high range.
     - the startup bench's waveforms of in at three corners, both ranges (design notes, Power-up overshoot of the path)
   * - H2
     - With the supply off and in driven at 1.3 V to 1.5 V, the PMOS switches (gates at 0 V) passed in onto V1 and V2, whose PMOS junctions conducted into vdd: 17.1 uA to 29.8 uA from the driver, against 0.55 uA to 1.03 uA before the change. Two seeded offset runs at tt fell back to a transient operating point for the same reason.
     - major
     - NMOS switches alone (4u by 0.5u), whose gate is at 0 V with the supply off.
     - the offset bench's 180 seeded runs, whose operating point is solved with the supply at zero and must not fall back
   * - H3
     - out still rose 119 mV to 479 mV above in after the release, because V3 started from vss. In a 10 ms ramp the release came at 1.98 V (tt) and 2.41 V (ss_cold), before the supply detector's trip, and V1 and V2 reached about 1.7 V.
     - minor
     - V3 is held at a replica of the output follower (its size, at eight bias units) until the release, so out rises 40 mV to 192 mV. The release does not wait for the supply detector, whose output a range edge still disturbs (range_change_settle), and the ramp row is met.
     - startup_out_rise; startup_slow_ramp

Checked and found sound in that review: the switches' on-resistance at ss_cold and 3.0 V (2.35 kOhm and 3.12 kOhm for the transmission gate at 1.2 V and 1.5 V, 2.69 kOhm and 4.24 kOhm for an NMOS alone), their off-leakage at ff_hot (34 pA on V3, 18 uV to 36 uV of offset before the servo), the en-low supply current (5.16 nA at tt, 11.77 nA at ff_hot), the input held at vss or vdd (recovery 82.7 us and 89.1 us against 88.4 us and 90.4 us without the hold), en pulsed low for 100 ns or 1 us (a full restart), and runs at ngspice's default tolerance (no NaN in 6 start-ups, 2 ramps, 2 overloads and 60 pulse and offset runs). Charge injection at the release and a glitch of bgood alone were not checked.

Review of the buffer's range switch
-----------------------------------

The output buffer's current changed with the range, which moved V3 at every edge. Two forms of a constant current were reviewed before one was built, with runs on copies of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Seven units in both ranges put the buffer's pole in the high range at 1.93 MHz (tt) and 1.68 MHz (ss_cold), below 20 fc.
     - major
     - Ten units in both ranges, so the high range keeps its pole (2.75 MHz at tt, 2.37 MHz at ss_cold).
     - the reviewer's pole deck, a recorded run
   * - B2
     - Removing the three switched units also took their gates off vp1 (48.2 mV at ff_hot).
     - major
     - The three units stay, drained onto out.
     - range_change_state
   * - C1
     - supply_lo at tt rises to 29.08 uA against 30 uA.
     - major
     - Recorded as the whole reserve of the low range (design notes, Constant current in the output buffer).
     - supply_lo
   * - C2
     - range_change_state keeps 6.4 mV of margin at ff_hot (43.6 mV).
     - minor
     - Re-run rangechange after any change to the range switch.
     - range_change_state
   * - C3
     - At the crossing ff_hot_3v0_wcs settle_tau reads 27.5, the servo's tail grazing the 5 mV band (5.09 mV).
     - minor
     - Listed in the crossings item of ``signoff/pending``.
     - ``make crossings``
   * - C4, C5, C6
     - Comments and documents that assumed seven units in the low range, and out_buffer's unused range port.
     - minor
     - Edited with the change, and the port removed.
     - the netlists and the design notes

Review of the bias and converter resize
---------------------------------------

f-3dB left its window at the crossings of fast transistors and -40 C and of slow transistors and 125 C, and the 25 kHz range drew 39 uA at a 1.5 V input. The resize that fixes both (design notes, f-3dB over every crossing, and the supply current over the input range) was reviewed on copies of the project before it was committed; G3 to G7 are that review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - f-3dB spanned 73.1 kHz to 139.5 kHz and 18.48 kHz to 37.74 kHz over the crossings, because the bias's gm was 12.7 % higher at -40 C than at 125 C and the converters' beta rose with the input level.
     - blocker
     - Bias units 1u by 90u, degenerated 0.3u by 20u converters, resized cells, mirrors and leads: 75.21 kHz to 124.1 kHz, 18.86 kHz to 30.66 kHz.
     - ``make crossings`` (ac at 1.2 V, 1.3 V, 1.5 V, thirteen corners); f3db_hi, f3db_lo and their input-range rows
   * - G2
     - The 25 kHz range drew 39.03 uA at a 1.5 V input at tt, because the converters' current, copied five times over, follows the input and not the range.
     - major
     - Converters at half the current with twice I0, and degenerated: 28.76 uA at 1.5 V, 44.70 uA in the 100 kHz range.
     - supply_lo, supply_hi and their input-range rows at 1.2 V and 1.5 V
   * - G3
     - The supply detector tripped above 3.0 V hot, since its reference follows V(nr), which the bias change moved.
     - blocker
     - Its resistor resized: 2.70 V to 2.93 V at the sign-off and hot corners; ss_hot_3v0_wcs trips at 2.987 V.
     - tests/vdd_detect_test.py, with ss_hot_3v0_wcs a listed miss in ``signoff/pending``
   * - G4
     - range_change_state read 54.9 mV at ff_hot, because the wider I0 units doubled the gate line's capacitance.
     - major
     - Gate-line switches 30 um long instead of 60 um: 41 mV.
     - range_change_state
   * - G5
     - f-3dB spread 1.662 against the window's 1.667 in the reviewed copy, and the section Q moved from 0.918 to 1.064 over the input range, where the row is held only at 1.3 V.
     - major
     - None beyond the committed sizes: the extracted core spreads 1.650 and 1.626. Q over the input range has no row and is not held.
     - ``make crossings``; section_q at 1.3 V
   * - G6
     - Stopband -49.6 dB at ff_hot with a 1.2 V input in the high range.
     - minor
     - None: the row is held at 1.3 V, where it reads -50.5 dB.
     - stopband at 1.3 V
   * - G7
     - Comments in the changed cells gave the old sizes and reasons.
     - minor
     - Edited with the change.
     - the netlists

Checked and found sound in that review, on its copies: every local loop within 4.8 %, overload recovery 13.7 us to 108 us with no latch, start-up and the 10 ms ramp, the path offset with the servo removed (25.4 mV and 35.2 mV sigma at tt), output noise at most 863 uVrms, THD -62.8 dBc at worst, the least supply rejection near 31 dB, DRC and LVS of the redrawn core.

Reading of the datasheet
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The datasheet read range-change settling as settling to the final level, and a 2 pF load without saying it was static; a switched sampling capacitor and the new range's own level were not covered.
     - minor
     - The datasheet and README name the 5 mV-from-before count and the static load, and say that switched-capacitor recovery is not characterized.
     - range_change_settle; a held-input copy of the rangechange deck (design notes)
