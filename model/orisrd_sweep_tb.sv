// orisrd model sweep: magnitude response from 0.01 fc to 100 fc, f-3dB, and the step response
`timescale 1ns/1ps

module orisrd_sweep_tb;
  localparam real AMPLITUDE = 0.01;
  localparam real STEP = 0.05;

  // the model, its pins and the sine-magnitude task
  `include "orisrd_harness.svh"

  initial begin
    real fc, settle_ns, reference, ratio, lower, upper, middle, level, peak, final_level, rise, sample_ns;
    real ratios [$];
    real wave [$];
    real frequencies [$];
    int  points, first, last, crossing, settled;
    string range_name;

    // pick the range and the number of points a decade
    if (!$value$plusargs("range=%s", range_name)) $fatal(1, "orisrd_sweep_tb: no +range=hi|lo");
    if (range_name == "hi") begin range = 1; fc = 100e3; end
    else if (range_name == "lo") begin range = 0; fc = 25e3; end
    else $fatal(1, "orisrd_sweep_tb: +range must be hi or lo, not %s", range_name);
    if (!$value$plusargs("points=%d", points)) points = 10;
    if (points < 1) $fatal(1, "orisrd_sweep_tb: +points must be at least 1");
    #1;
    vin = dut.vin_v;
    in = vin;

    // Each sine runs 15 / fc before it is read, whatever its frequency, which lets the start of a tone
    // far above fc die away: the slowest state decays by e^-40 or more at each corner.
    settle_ns = 15e9 / fc;
    #(20e9 / fc);

    // the magnitude response from 0.01 fc to 100 fc, points log-spaced
    first = -2 * points;
    last = 2 * points;
    for (int k = first; k <= last; k++) begin
      real frequency;
      frequency = fc * 10.0 ** (real'(k) / points);
      magnitude(frequency, vin, AMPLITUDE, settle_ns, ratio);
      if (ratio <= 0) $fatal(1, "orisrd_sweep_tb: no response at %g Hz", frequency);
      frequencies.push_back(frequency);
      ratios.push_back(ratio);
      $display("point %.6e %.6e", frequency, 20 * $log10(ratio));
    end
    reference = ratios[0];
    $display("fc_hz = %g", fc);
    $display("gain_0p01fc_db = %.6g", 20 * $log10(ratios[0]));
    $display("gain_0p1fc_db = %.6g", 20 * $log10(ratios[points]));
    $display("gain_10fc_db = %.6g", 20 * $log10(ratios[3 * points]));
    $display("gain_100fc_db = %.6g", 20 * $log10(ratios[4 * points]));

    // f-3dB: 3 dB under the level at 0.01 fc, as the model bench takes it, by bisection on a log
    // scale between the two points of the sweep that bracket the first crossing
    crossing = -1;
    for (int i = 1; i < ratios.size(); i++)
      if (crossing < 0 && ratios[i] / reference <= 1 / $sqrt(2.0)) crossing = i;
    if (crossing < 0) $fatal(1, "orisrd_sweep_tb: the response never falls 3 dB");
    lower = frequencies[crossing - 1];
    upper = frequencies[crossing];
    repeat (12) begin
      middle = $sqrt(lower * upper);
      magnitude(middle, vin, AMPLITUDE, settle_ns, ratio);
      if (ratio / reference > 1 / $sqrt(2.0)) lower = middle; else upper = middle;
    end
    $display("f3db_hz = %.6g", $sqrt(lower * upper));

    // step response: in steps by 50 mV, out is read every 1/1000 of 1/fc for 20 / fc
    #(settle_ns);
    level = out;
    sample_ns = 1e6 / fc;
    in = vin + STEP;
    repeat (20000) begin
      #(sample_ns);
      wave.push_back(out);
    end
    in = vin;
    final_level = wave[wave.size() - 1];
    rise = final_level - level;
    if (rise <= 0.5 * STEP) $fatal(1, "orisrd_sweep_tb: out rose %g V for a %g V step", rise, STEP);
    peak = -1e9;
    settled = 0;
    foreach (wave[i]) begin
      if (wave[i] > peak) peak = wave[i];
      if ((wave[i] - final_level) > 0.01 * rise || (final_level - wave[i]) > 0.01 * rise) settled = i + 1;
    end
    if (settled >= wave.size() / 2) $fatal(1, "orisrd_sweep_tb: out does not settle within 10 / fc of the step");
    $display("step_rise_v = %.6g", rise);
    $display("overshoot_pct = %.6g", 100 * (peak - final_level) / rise);
    $display("settling_us = %.6g", (settled + 1) * sample_ns * 1e-3);
    $finish;
  end
endmodule
