// orisrd model testbench
`timescale 1ns/1ps

module orisrd_tb;
  localparam real PI = 3.141592653589793;
  localparam real VIN = 1.3;

  real  in = VIN;
  real  out, idd;
  logic range = 1;
  logic en = 1;
  int   errors = 0;

  orisrd #(.STEP_NS(10.0)) dut (.in(in), .out(out), .range(range), .en(en), .idd(idd));

  task automatic expect_near(input string what, input real value, input real target, input real tolerance);
    if (value < target - tolerance || value > target + tolerance) begin
      $display("FAIL %s = %g, expected %g +- %g", what, value, target, tolerance);
      errors++;
    end else
      $display("ok   %s = %g", what, value);
  endtask

  // the sine-magnitude task, magnitude(frequency, level, amplitude, settle_ns, ratio)
  `include "orisrd_magnitude.svh"

  // find f-3dB by bisection on a log scale
  task automatic find_f3db(input real fc, output real f3db);
    real lower, upper, middle, ratio;
    lower = 0.3 * fc;
    upper = 3 * fc;
    repeat (14) begin
      middle = $sqrt(lower * upper);
      magnitude(middle, VIN, 0.01, 10e9 / middle, ratio);
      if (ratio > 1 / $sqrt(2.0)) lower = middle; else upper = middle;
    end
    f3db = $sqrt(lower * upper);
  endtask

  // step the input and return the overshoot in per cent
  task automatic overshoot(input real fc, output real percent);
    real step, peak, t0;
    step = 0.05;
    peak = -1e9;
    t0 = $realtime;
    in = VIN + step;
    while ($realtime - t0 < 20e9 / (2 * PI * fc)) begin
      #(1e9 / fc / 1000);
      if (out > peak) peak = out;
    end
    percent = 100 * (peak - in) / step;
    in = VIN;
  endtask

  initial begin
    real f3db, percent, held;

    // settle
    #20000;

    // check f-3dB and overshoot in both ranges
    find_f3db(100e3, f3db);
    expect_near("f3db_hz, range high", f3db, 100e3, 1e3);
    #100000;
    overshoot(100e3, percent);
    expect_near("overshoot_pct, range high", percent, 8.15, 0.3);
    range = 0;
    #200000;
    find_f3db(25e3, f3db);
    expect_near("f3db_hz, range low", f3db, 25e3, 250);

    // check en low
    en = 0;
    #1000;
    expect_near("out with en low", out, 0.0, 1e-12);
    expect_near("idd_a with en low", idd, 5e-9, 1e-15);
    en = 1;
    #100000;
    expect_near("idd_a, range low", idd, 28e-6, 1e-12);

    // switch range in a step and check that the states carry on
    in = VIN + 0.1;
    #10000;
    held = out;
    range = 1;
    #20;
    expect_near("out across the range edge", out, held, 1e-3);
    expect_near("idd_a, range high", idd, 40e-6, 1e-12);
    #100000;
    expect_near("out settled in range high", out, VIN + 0.1, 1e-4);

    if (errors != 0) $fatal(1, "FAIL orisrd_tb, %0d errors", errors);
    $display("PASS orisrd_tb");
    $finish;
  end
endmodule
