// orisrd model f-3dB
`timescale 1ns/1ps

module orisrd_f3db_tb;
  // the model, its pins and the sine-magnitude task
  `include "orisrd_harness.svh"

  initial begin
    real fc, reference, lower, upper, middle, ratio;
    string range_name;

    // pick the range and the input level
    if (!$value$plusargs("range=%s", range_name)) $fatal(1, "orisrd_f3db_tb: no +range=hi|lo");
    if (range_name == "hi") begin range = 1; fc = 100e3; end
    else if (range_name == "lo") begin range = 0; fc = 25e3; end
    else $fatal(1, "orisrd_f3db_tb: +range must be hi or lo, not %s", range_name);
    #1;
    vin = dut.vin_v;
    in = vin;

    // settle, then take the passband level at fc / 100
    #(20e9 / fc);
    magnitude(0.01 * fc, vin, 0.01, 10e9 / (0.01 * fc), reference);
    if (reference <= 0) $fatal(1, "orisrd_f3db_tb: no passband response");

    // bisect for the level 3 dB under the passband on a log scale
    lower = 0.2 * fc;
    upper = 5 * fc;
    repeat (16) begin
      middle = $sqrt(lower * upper);
      magnitude(middle, vin, 0.01, 10e9 / middle, ratio);
      if (ratio / reference > 1 / $sqrt(2.0)) lower = middle; else upper = middle;
    end
    $display("model_gain = %g", reference);
    $display("model_f3db_hz = %g", $sqrt(lower * upper));
    $finish;
  end
endmodule
