// Sine magnitude of the orisrd model, shared by its testbenches.
// The module that includes this file declares `real in` (the model's input), `real out` (its output)
// and `localparam real PI`.
// Include it once, inside the module.

  // Drive in with level + amplitude sin(2 pi frequency t) for settle_ns, then return the output's
  // peak-to-peak over the next two periods over twice the amplitude, and leave in at level.
  // The drive and the reading step by 1/2000 of a period, but by no less than 1 ns, which is still
  // finer than the model's integration step.
  task automatic magnitude(input real frequency, input real level, input real amplitude, input real settle_ns,
                           output real ratio);
    real period_ns, step_ns, high, low, t0;
    period_ns = 1e9 / frequency;
    step_ns = period_ns / 2000;
    if (step_ns < 1.0) step_ns = 1.0;
    high = -1e9;
    low = 1e9;
    t0 = $realtime;
    while ($realtime - t0 < settle_ns + 2 * period_ns) begin
      #(step_ns);
      in = level + amplitude * $sin(2 * PI * frequency * ($realtime - t0) * 1e-9);
      if ($realtime - t0 > settle_ns) begin
        if (out > high) high = out;
        if (out < low) low = out;
      end
    end
    in = level;
    ratio = (high - low) / (2 * amplitude);
  endtask
