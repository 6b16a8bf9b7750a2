// Model harness shared by the model's frequency testbenches
// Include it once, inside the module. It declares the model's pins, the input level vin, PI and the
// model instance dut, and brings in the sine-magnitude task.

  localparam real PI = 3.141592653589793;

  real  vin;
  real  in;
  real  out, idd;
  logic range;
  logic en = 1;

  orisrd #(.STEP_NS(10.0)) dut (.in(in), .out(out), .range(range), .en(en), .idd(idd));

  // magnitude(frequency, level, amplitude, settle_ns, ratio)
  `include "orisrd_magnitude.svh"
