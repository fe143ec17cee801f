// tarpon-gm real-number model: two inverter halves with degeneration and the floating
// battery, the four-phase mixer and the next stage, advanced one step per tick.
//
// Every coefficient comes from a block run at the corner (model/bench.py writes them):
// devices.sp (DC sweeps of the core's devices and the core's capacitances), mixer.sp (one
// switch and its node), next_stage.sp (next stage impedance) and ac.sp (input network and
// bypass loop of the whole circuit about its operating point).

module tarpon_model #(
  parameter int MAX_ORDER = 5,
  parameter int MAX_DEGREE = 9
) (
  input  logic       tick,
  input  real        step,
  input  real        source,
  input  logic [1:0] phase,
  output real        pins,
  output real        i_out,
  output real        q_out
);

  localparam int NMOS = 0, PMOS = 1, PASS = 2, SWITCH = 3;
  localparam int SN = 0, SP = 1, OUT = 2, GN = 3, GP = 4;
  localparam int IP = 0, IN = 1, QP = 2, QN = 3;
  localparam int PINS = 0, NMOS_GATE = 1, PMOS_GATE = 2, LOOP = 3;
  localparam int NEWTON_LIMIT = 50;
  localparam real NEWTON_TOLERANCE = 1e-9;

  // operating point of the whole circuit (op.sp)
  real vdd, vcm, vgn0, vgp0, vsn0, vsp0, vout0, vbb0, vmg0;

  // device currents as polynomials of the gate-source (u) and drain-source (w) voltage
  // about the operating point, PMOS devices in source-gate and source-drain voltage:
  // NMOS, PMOS and pass device of half A (devices.sp), phase-0 switch (mixer.sp), whose
  // u is its drain-source voltage and w its baseband level
  real device [0:3][0:MAX_DEGREE][0:MAX_DEGREE];
  int  u_degree [0:3];
  int  w_degree [0:3];

  // degeneration resistors with their triode tails, current against the voltage across
  // them from the operating point (devices.sp)
  real rn [0:MAX_DEGREE];
  real rp [0:MAX_DEGREE];
  int  rn_degree, rp_degree;

  // divider current at SN and SP, left from the balance of the operating point
  real sn_other, sp_other;

  // capacitance from node j into node i of a half, Cby among them (devices.sp), with the
  // switches' share on OUT (mixer.sp)
  real capacitance [0:2][0:4];

  // next stage of each baseband node, R || C to VCM (next_stage.sp)
  real rbb, cbb;

  // input network from the differential source to the pins and to half A's gates, and the
  // bypass loop from the mean battery voltage to the pass device gates, as b(s) / a(s) (ac.sp)
  real b [0:3][0:MAX_ORDER];
  real a [0:3][0:MAX_ORDER];
  int  order [0:3];

  // state
  real zb [0:3][0:MAX_ORDER];
  real za [0:3][0:MAX_ORDER];
  real state [0:3][0:MAX_ORDER];
  real node [0:1][0:2];
  real previous [0:1][0:2];
  real slope [0:1][0:4];
  real gate [0:1][0:1];
  real baseband [0:3];
  real battery_mean;
  real loop_out;
  int  steps;
  real used_step;

  // coefficients

  function automatic real binomial(int n, int k);
    real result = 1.0;
    if (k < 0 || k > n) return 0.0;
    for (int i = 1; i <= k; i++) result = result * (n - k + i) / i;
    return result;
  endfunction

  // bilinear transform of b(s) / a(s) for the step, normalised to za[0] = 1
  task automatic discretise(int f, real h);
    int n = order[f];
    real k = 2.0 / h;
    real term, norm;
    for (int m = 0; m <= MAX_ORDER; m++) begin
      zb[f][m] = 0.0;
      za[f][m] = 0.0;
    end
    for (int p = 0; p <= n; p++)
      for (int m = 0; m <= n; m++) begin
        term = 0.0;
        for (int j = 0; j <= p; j++)
          term += binomial(p, j) * ((j % 2) ? -1.0 : 1.0) * binomial(n - p, m - j);
        zb[f][m] += b[f][p] * k ** p * term;
        za[f][m] += a[f][p] * k ** p * term;
      end
    norm = za[f][0];
    for (int m = 0; m <= n; m++) begin
      zb[f][m] /= norm;
      za[f][m] /= norm;
      state[f][m] = 0.0;
    end
  endtask

  // direct form II transposed
  function real filter(int f, real x);
    int n;
    real y;
    n = order[f];
    y = zb[f][0] * x + state[f][0];
    for (int m = 0; m < n; m++)
      state[f][m] = zb[f][m + 1] * x - za[f][m + 1] * y + ((m + 1 < n) ? state[f][m + 1] : 0.0);
    return y;
  endfunction

  task automatic load(string path);
    int fd, count, i, j, d, f;
    string name;
    string network [0:3];
    real value;
    network[PINS] = "pins";
    network[NMOS_GATE] = "nmos_gate";
    network[PMOS_GATE] = "pmos_gate";
    network[LOOP] = "loop";
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tarpon_model: cannot open coefficients '%s'", path);
    for (int d = 0; d < 4; d++) begin
      u_degree[d] = -1;
      w_degree[d] = -1;
    end
    rn_degree = -1;
    rp_degree = -1;
    for (int f = 0; f < 4; f++) order[f] = -1;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %d %d %f\n", name, i, j, value);
      if (count != 4) $fatal(1, "tarpon_model: unreadable line in '%s' after '%s'", path, name);
      if (name == "vdd") vdd = value;
      else if (name == "vcm") vcm = value;
      else if (name == "vgn0") vgn0 = value;
      else if (name == "vgp0") vgp0 = value;
      else if (name == "vsn0") vsn0 = value;
      else if (name == "vsp0") vsp0 = value;
      else if (name == "vout0") vout0 = value;
      else if (name == "vbb0") vbb0 = value;
      else if (name == "vmg0") vmg0 = value;
      else if (name == "sn_other") sn_other = value;
      else if (name == "sp_other") sp_other = value;
      else if (name == "rbb") rbb = value;
      else if (name == "cbb") cbb = value;
      else if (name == "nmos" || name == "pmos" || name == "pass" || name == "switch") begin
        d = (name == "nmos") ? NMOS : (name == "pmos") ? PMOS : (name == "pass") ? PASS : SWITCH;
        if (i > MAX_DEGREE || j > MAX_DEGREE) $fatal(1, "tarpon_model: %s degree %0d %0d too high", name, i, j);
        device[d][i][j] = value;
        if (i > u_degree[d]) u_degree[d] = i;
        if (j > w_degree[d]) w_degree[d] = j;
      end
      else if (name == "rn" || name == "rp") begin
        if (i > MAX_DEGREE) $fatal(1, "tarpon_model: %s degree %0d too high", name, i);
        if (name == "rn") begin
          rn[i] = value;
          if (i > rn_degree) rn_degree = i;
        end
        else begin
          rp[i] = value;
          if (i > rp_degree) rp_degree = i;
        end
      end
      else if (name == "capacitance") capacitance[i][j] = value;
      else begin
        f = -1;
        for (int n = 0; n < 4; n++)
          if (name == {network[n], "_b"} || name == {network[n], "_a"}) f = n;
        if (f < 0) $fatal(1, "tarpon_model: unknown coefficient '%s' in '%s'", name, path);
        if (i > MAX_ORDER) $fatal(1, "tarpon_model: %s order %0d too high", name, i);
        if (name == {network[f], "_b"}) b[f][i] = value;
        else a[f][i] = value;
        if (i > order[f]) order[f] = i;
      end
    end
    $fclose(fd);
    for (int d = 0; d < 4; d++)
      if (u_degree[d] < 1 || w_degree[d] < 0) $fatal(1, "tarpon_model: device %0d has no coefficients", d);
    if (rn_degree < 1 || rp_degree < 1) $fatal(1, "tarpon_model: degeneration has no coefficients");
    for (int f = 0; f < 4; f++)
      if (order[f] < 0) $fatal(1, "tarpon_model: network %0d has no coefficients", f);
    if (!(rbb > 0.0) || !(cbb > 0.0)) $fatal(1, "tarpon_model: no next stage");
  endtask

  // device equations

  task current(int d, real u, real w, output real i, output real di_du, output real di_dw);
    real row, row_dw, power_u, power_w;
    i = 0.0;
    di_du = 0.0;
    di_dw = 0.0;
    for (int p = u_degree[d]; p >= 0; p--) begin
      row = 0.0;
      row_dw = 0.0;
      for (int q = w_degree[d]; q >= 0; q--) begin
        row_dw = row_dw * w + row;
        row = row * w + device[d][p][q];
      end
      di_du = di_du * u + i;
      i = i * u + row;
      di_dw = di_dw * u + row_dw;
    end
  endtask

  task curve(bit positive, real v, output real i, output real di_dv);
    int n;
    n = positive ? rn_degree : rp_degree;
    i = 0.0;
    di_dv = 0.0;
    for (int p = n; p >= 0; p--) begin
      di_dv = di_dv * v + i;
      i = i * v + (positive ? rn[p] : rp[p]);
    end
  endtask

  // Newton solve of one half's SN, SP and OUT for its gates, the pass device gate and the
  // baseband node that its phase joins; returns the switch current into that node
  task solve_half(int half, real vgn, real vgp, real vmg, real vbb, output real switch_current);
    real x [0:2];
    real f [0:2];
    real jacobian [0:2][0:2];
    real dx [0:2];
    real dvdt [0:2];
    real in_, in_u, in_w, ip, ip_u, ip_w, im, im_u, im_w, irn, irn_v, irp, irp_v, isw, isw_u, isw_w;
    real k, pivot, factor, largest;
    int iteration, best;
    k = 2.0 / used_step;
    for (int n = 0; n < 3; n++) x[n] = 2.0 * node[half][n] - previous[half][n];
    for (iteration = 0; iteration < NEWTON_LIMIT; iteration++) begin
      current(NMOS, (vgn - x[SN]) - (vgn0 - vsn0), (x[OUT] - x[SN]) - (vout0 - vsn0), in_, in_u, in_w);
      current(PMOS, (x[SP] - vgp) - (vsp0 - vgp0), (x[SP] - x[OUT]) - (vsp0 - vout0), ip, ip_u, ip_w);
      current(PASS, (x[SP] - vmg) - (vsp0 - vmg0), (x[SP] - x[SN]) - (vsp0 - vsn0), im, im_u, im_w);
      current(SWITCH, x[OUT] - vbb, vbb - vbb0, isw, isw_u, isw_w);
      curve(1, x[SN] - vsn0, irn, irn_v);
      curve(0, vsp0 - x[SP], irp, irp_v);
      for (int n = 0; n < 3; n++) dvdt[n] = k * (x[n] - node[half][n]) - slope[half][n];

      f[SN] = irn - in_ - im - sn_other;
      f[SP] = ip + im + sp_other - irp;
      f[OUT] = in_ - ip + isw;
      for (int n = 0; n < 3; n++) begin
        f[n] += capacitance[n][GN] * slope[half][GN] + capacitance[n][GP] * slope[half][GP];
        for (int m = 0; m < 3; m++) f[n] += capacitance[n][m] * dvdt[m];
      end

      jacobian[SN][SN] = irn_v + in_u + in_w + im_w;
      jacobian[SN][SP] = -im_u - im_w;
      jacobian[SN][OUT] = -in_w;
      jacobian[SP][SN] = -im_w;
      jacobian[SP][SP] = ip_u + ip_w + im_u + im_w + irp_v;
      jacobian[SP][OUT] = -ip_w;
      jacobian[OUT][SN] = -in_u - in_w;
      jacobian[OUT][SP] = -ip_u - ip_w;
      jacobian[OUT][OUT] = in_w + ip_w + isw_u;
      for (int n = 0; n < 3; n++)
        for (int m = 0; m < 3; m++) jacobian[n][m] += k * capacitance[n][m];

      // Gaussian elimination with partial pivoting
      for (int n = 0; n < 3; n++) dx[n] = -f[n];
      for (int c = 0; c < 3; c++) begin
        best = c;
        for (int r = c + 1; r < 3; r++)
          if ((jacobian[r][c] < 0 ? -jacobian[r][c] : jacobian[r][c]) >
              (jacobian[best][c] < 0 ? -jacobian[best][c] : jacobian[best][c])) best = r;
        if (best != c) begin
          for (int m = 0; m < 3; m++) begin
            factor = jacobian[c][m];
            jacobian[c][m] = jacobian[best][m];
            jacobian[best][m] = factor;
          end
          factor = dx[c];
          dx[c] = dx[best];
          dx[best] = factor;
        end
        pivot = jacobian[c][c];
        if (pivot == 0.0) $fatal(1, "tarpon_model: singular Jacobian at step %0d", steps);
        for (int r = c + 1; r < 3; r++) begin
          factor = jacobian[r][c] / pivot;
          for (int m = c; m < 3; m++) jacobian[r][m] -= factor * jacobian[c][m];
          dx[r] -= factor * dx[c];
        end
      end
      for (int c = 2; c >= 0; c--) begin
        for (int m = c + 1; m < 3; m++) dx[c] -= jacobian[c][m] * dx[m];
        dx[c] /= jacobian[c][c];
      end

      largest = 0.0;
      for (int n = 0; n < 3; n++) begin
        x[n] += dx[n];
        if ((dx[n] < 0 ? -dx[n] : dx[n]) > largest) largest = dx[n] < 0 ? -dx[n] : dx[n];
      end
      if (largest < NEWTON_TOLERANCE) break;
    end
    if (iteration == NEWTON_LIMIT) $fatal(1, "tarpon_model: Newton did not converge at step %0d", steps);

    for (int n = 0; n < 3; n++) begin
      slope[half][n] = k * (x[n] - node[half][n]) - slope[half][n];
      previous[half][n] = node[half][n];
      node[half][n] = x[n];
    end
    current(SWITCH, x[OUT] - vbb, vbb - vbb0, isw, isw_u, isw_w);
    switch_current = isw;
  endtask

  // start and step

  function automatic int joined(int half, logic [1:0] p);
    // phase 0 joins OUTA to BBIP and OUTB to BBIN, phase 1 the Q pair, phase 2 the crossed I pair
    case (p)
      2'd0: return half == 0 ? IP : IN;
      2'd1: return half == 0 ? QP : QN;
      2'd2: return half == 0 ? IN : IP;
      default: return half == 0 ? QN : QP;
    endcase
  endfunction

  task automatic start(string path);
    load(path);
    for (int half = 0; half < 2; half++) begin
      node[half][SN] = vsn0;
      node[half][SP] = vsp0;
      node[half][OUT] = vout0;
      for (int n = 0; n < 3; n++) previous[half][n] = node[half][n];
      for (int n = 0; n < 5; n++) slope[half][n] = 0.0;
      gate[half][0] = vgn0;
      gate[half][1] = vgp0;
    end
    for (int n = 0; n < 4; n++) baseband[n] = vbb0;
    battery_mean = vsp0 - vsn0;
    loop_out = 0.0;
    steps = 0;
    used_step = 0.0;
    pins = 0.0;
    i_out = 0.0;
    q_out = 0.0;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("coefficients=%s", path)) $fatal(1, "tarpon_model: +coefficients=FILE not given");
    start(path);
  end

  always @(posedge tick) begin
    real n_drive, p_drive, vmg, decay, k, sign, vgn, vgp;
    real into [0:3];
    real switch_current;
    int target;

    if (used_step == 0.0) begin
      if (!(step > 0.0)) $fatal(1, "tarpon_model: step must be positive");
      used_step = step;
      for (int f = 0; f < 4; f++) discretise(f, used_step);
    end
    else if (step != used_step) $fatal(1, "tarpon_model: the step may not change during a run");
    k = 2.0 / used_step;

    // input network
    pins = filter(PINS, source);
    n_drive = filter(NMOS_GATE, source);
    p_drive = filter(PMOS_GATE, source);
    for (int half = 0; half < 2; half++) begin
      sign = half == 0 ? 1.0 : -1.0;
      vgn = vgn0 + sign * n_drive;
      vgp = vgp0 + sign * p_drive;
      slope[half][GN] = k * (vgn - gate[half][0]) - slope[half][GN];
      slope[half][GP] = k * (vgp - gate[half][1]) - slope[half][GP];
      gate[half][0] = vgn;
      gate[half][1] = vgp;
    end

    // bypass loop, from the mean battery voltage of the step before
    loop_out = filter(LOOP, battery_mean - (vsp0 - vsn0));
    vmg = vmg0 + loop_out;

    for (int n = 0; n < 4; n++) into[n] = 0.0;
    for (int half = 0; half < 2; half++) begin
      target = joined(half, phase);
      solve_half(half, gate[half][0], gate[half][1], vmg, baseband[target], switch_current);
      into[target] += switch_current;
    end
    battery_mean = ((node[0][SP] - node[0][SN]) + (node[1][SP] - node[1][SN])) / 2.0;

    // next stage, exact for a current held over the step
    decay = $exp(-used_step / (rbb * cbb));
    for (int n = 0; n < 4; n++)
      baseband[n] = vcm + (baseband[n] - vcm) * decay + rbb * (1.0 - decay) * into[n];

    i_out = into[IP] - into[IN];
    q_out = into[QP] - into[QN];
    steps++;
  end

endmodule
