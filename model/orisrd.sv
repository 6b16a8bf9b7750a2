// orisrd real-number model
`timescale 1ns/1ps

module orisrd #(
  parameter string PARAMETER_FILE = "",
  parameter real STEP_NS = 10.0
) (
  input  real  in,
  output real  out,
  input  logic range,
  input  logic en,
  output real  idd
);
  localparam real PI = 3.141592653589793;
  localparam int HI = 1;
  localparam int LO = 0;

  // parameter sets, index 1 for range high
  real f0_hz [2];
  real q [2];
  real pole_hz [2];
  real gain [2];
  real offset_v [2];
  real idd_a [2];
  int  found [2];
  real vin_v;
  real idd_off_a;
  int  common_found;

  // states of the second-order and first-order sections
  real v1, v2, v3;
  bit  loaded = 0;

  function automatic int set_index(input string name);
    if (name == "hi") return HI;
    if (name == "lo") return LO;
    return -1;
  endfunction

  // read the parameter file
  task automatic load(input string path);
    int fd, line_number, index;
    string line, set_name, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "orisrd: cannot open parameter file '%s'", path);
    found = '{0, 0};
    common_found = 0;
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %s %f", set_name, name, value) != 3)
        $fatal(1, "orisrd: %s line %0d is not 'set name value': %s", path, line_number, line);
      if (set_name == "all") begin
        if (name == "vin_v") begin vin_v = value; common_found |= 1; end
        else if (name == "idd_off_a") begin idd_off_a = value; common_found |= 2; end
        else $fatal(1, "orisrd: %s line %0d has unknown name %s", path, line_number, name);
        continue;
      end
      index = set_index(set_name);
      if (index < 0) $fatal(1, "orisrd: %s line %0d has unknown set %s", path, line_number, set_name);
      if (name == "f0_hz") begin f0_hz[index] = value; found[index] |= 1; end
      else if (name == "q") begin q[index] = value; found[index] |= 2; end
      else if (name == "pole_hz") begin pole_hz[index] = value; found[index] |= 4; end
      else if (name == "gain") begin gain[index] = value; found[index] |= 8; end
      else if (name == "offset_v") begin offset_v[index] = value; found[index] |= 16; end
      else if (name == "idd_a") begin idd_a[index] = value; found[index] |= 32; end
      else $fatal(1, "orisrd: %s line %0d has unknown name %s", path, line_number, name);
    end
    $fclose(fd);

    // check that each set is whole and sane
    if (common_found != 3) $fatal(1, "orisrd: %s lacks 'all vin_v' or 'all idd_off_a'", path);
    if (found[HI] == 0 && found[LO] == 0) $fatal(1, "orisrd: %s holds no parameter set", path);
    for (int i = 0; i < 2; i++) begin
      if (found[i] != 0 && found[i] != 63)
        $fatal(1, "orisrd: %s holds part of the %s set only", path, i == HI ? "hi" : "lo");
      if (found[i] == 63 && (f0_hz[i] <= 0 || q[i] <= 0 || pole_hz[i] <= 0 || gain[i] <= 0))
        $fatal(1, "orisrd: %s gives a non-positive f0, Q, pole or gain", path);
    end
  endtask

  initial begin
    string path;
    path = PARAMETER_FILE;
    void'($value$plusargs("orisrd_parameters=%s", path));
    if (path == "") $fatal(1, "orisrd: no parameter file (+orisrd_parameters=PATH)");
    load(path);
    v1 = vin_v;
    v2 = vin_v;
    v3 = vin_v;
    loaded = 1;
  end

  // state equations
  //   dV1/dt = w0 (U - V2) - w0 (1/Q - 1) (V1 - V2)
  //   dV2/dt = w0 (V1 - V2)
  //   dV3/dt = wp (V2 - V3)
  // The second term of dV1/dt is zero for Q = 1 and gives the excess-phase Q otherwise.
  task automatic slopes(input bit index, input real u, input real x1, input real x2, input real x3,
                                 output real d1, output real d2, output real d3);
    real w0, wp;
    w0 = 2.0 * PI * f0_hz[index];
    wp = 2.0 * PI * pole_hz[index];
    d1 = w0 * (u - x2) - w0 * (1.0 / q[index] - 1.0) * (x1 - x2);
    d2 = w0 * (x1 - x2);
    d3 = wp * (x2 - x3);
  endtask

  // step the states, Heun's method
  always begin
    real dt, a1, a2, a3, b1, b2, b3;
    bit index;
    #(STEP_NS);
    if (loaded && en) begin
      index = range;
      if (found[index] != 63) $fatal(1, "orisrd: range %0d selected, but the parameter file has no such set", range);
      dt = STEP_NS * 1e-9;
      slopes(index, in, v1, v2, v3, a1, a2, a3);
      slopes(index, in, v1 + dt * a1, v2 + dt * a2, v3 + dt * a3, b1, b2, b3);
      v1 = v1 + 0.5 * dt * (a1 + b1);
      v2 = v2 + 0.5 * dt * (a2 + b2);
      v3 = v3 + 0.5 * dt * (a3 + b3);
    end
  end

  // drive out and the supply current
  always @* begin
    if (!loaded || !en) begin
      out = 0.0;
      idd = loaded ? idd_off_a : 0.0;
    end else begin
      out = vin_v + gain[range ? HI : LO] * (v3 - vin_v) + offset_v[range ? HI : LO];
      idd = idd_a[range ? HI : LO];
    end
  end
endmodule
