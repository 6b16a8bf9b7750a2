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
     - model_f3db (the model is not built yet and is listed as pending)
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
