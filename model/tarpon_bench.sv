// Two tones into the model through its source, a four-phase 25% LO, and the record of the
// pins and baseband currents over the last window, in the columns that measure.py reads

`timescale 1ps / 1fs

module tarpon_bench;

  localparam int STEPS_PER_PERIOD = 64;
  localparam real PI = 3.14159265358979323846;

  real flo, f1, f2, amplitude, settle, window, step;
  string record;
  logic tick = 0;
  logic [1:0] phase;
  real source, pins, i_out, q_out;
  int fd, steps, first;

  tarpon_model model (
    .tick(tick), .step(step), .source(source), .phase(phase),
    .pins(pins), .i_out(i_out), .q_out(q_out)
  );

  function automatic real required(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "tarpon_bench: +%s= not given", name);
    return value;
  endfunction

  initial begin
    real t;
    flo = required("flo");
    f1 = required("f1");
    f2 = required("f2");
    amplitude = required("amplitude");
    settle = required("settle");
    window = required("window");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "tarpon_bench: +record= not given");
    step = 1.0 / (flo * STEPS_PER_PERIOD);
    steps = $rtoi((settle + window) / step + 0.5);
    first = steps - $rtoi(window / step + 0.5);
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "tarpon_bench: cannot write '%s'", record);
    $fdisplay(fd, "time vrf ii iq");

    // The LO phase is held over each step, with the edges on step boundaries.
    for (int n = 0; n <= steps; n++) begin
      t = n * step;
      source = amplitude * ($sin(2 * PI * f1 * t) + $sin(2 * PI * f2 * t));
      phase = (n % STEPS_PER_PERIOD) / (STEPS_PER_PERIOD / 4);
      #1 tick = 1;
      #1 tick = 0;
      if (n >= first) $fdisplay(fd, "%.9e %.9e %.9e %.9e", t, pins, i_out, q_out);
    end
    $fclose(fd);
    $finish;
  end

endmodule
