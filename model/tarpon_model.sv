// tarpon-gm real-number model: two inverter halves with degeneration and the floating
// battery, the four-phase mixer and the next stage, advanced one step per tick.
//
// Every coefficient comes from a block run at the corner (model/bench.py writes them):
// devices.sp (DC sweeps of the core's devices and the core's capacitances), mixer.sp (one
// switch and its node), next_stage.sp (next stage impedance) and ac.sp (input network and
// bypass loop of the whole circuit about its operating point).

module tarpon_model (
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
  localparam int MAX_ORDER = 5;
  localparam int MAX_DEGREE = 9;
  localparam int NEWTON_LIMIT = 50;
  localparam real NEWTON_TOLERANCE = 1e-9;
  localparam real CHORD_LIMIT = 1e-3;

  // operating point of the whole circuit (op.sp)
  real vdd, vcm, vgn0, vgp0, vsn0, vsp0, vout0, vbb0, vmg0;

  // device currents as polynomials of the gate-source (u) and drain-source (w) voltage
  // about the operating point, PMOS devices in source-gate and source-drain voltage:
  // NMOS, PMOS and pass device of half A (devices.sp), phase-0 switch (mixer.sp), whose
  // u is its drain-source voltage and w its baseband level
  real device [0:3][0:MAX_DEGREE][0:MAX_DEGREE];
  real device_dw [0:3][0:MAX_DEGREE][0:MAX_DEGREE];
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
  real decay;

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
  // written out to MAX_ORDER = 5: above a network's order its coefficients and state are zero
  function real filter(int f, real x);
    real y;
    y = zb[f][0] * x + state[f][0];
    state[f][0] = zb[f][1] * x - za[f][1] * y + state[f][1];
    state[f][1] = zb[f][2] * x - za[f][2] * y + state[f][2];
    state[f][2] = zb[f][3] * x - za[f][3] * y + state[f][3];
    state[f][3] = zb[f][4] * x - za[f][4] * y + state[f][4];
    state[f][4] = zb[f][5] * x - za[f][5] * y;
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
    for (int d = 0; d < 4; d++) begin
      if (u_degree[d] < 1 || w_degree[d] < 0) $fatal(1, "tarpon_model: device %0d has no coefficients", d);
      if (u_degree[d] > u_limit(d) || w_degree[d] > w_limit(d))
        $fatal(1, "tarpon_model: device %0d has degrees %0d and %0d, above the model's %0d and %0d",
               d, u_degree[d], w_degree[d], u_limit(d), w_limit(d));
    end
    if (rn_degree < 1 || rp_degree < 1) $fatal(1, "tarpon_model: degeneration has no coefficients");
    for (int d = 0; d < 4; d++)
      for (int p = 0; p <= MAX_DEGREE; p++)
        for (int q = 0; q <= MAX_DEGREE; q++) device_dw[d][p][q] = q * device[d][p][q];
    if (rn_degree > 5 || rp_degree > 5) $fatal(1, "tarpon_model: degeneration above degree 5");
    for (int f = 0; f < 4; f++)
      if (order[f] < 0) $fatal(1, "tarpon_model: network %0d has no coefficients", f);
    if (!(rbb > 0.0) || !(cbb > 0.0)) $fatal(1, "tarpon_model: no next stage");
  endtask

  // device equations

  // Horner's rule written out for each device's degrees: vvp runs a loop at about four times
  // the cost of its unrolled form, and a statement a term at half again that of one expression.
  // Each table's derivative in w is kept beside it, premultiplied by the power of w.
`define ROW_4(c, p) ((((c[p][4] * w + c[p][3]) * w + c[p][2]) * w + c[p][1]) * w + c[p][0])
`define ROW_4_DW(c, p) (((c[p][4] * w + c[p][3]) * w + c[p][2]) * w + c[p][1])
`define ROW_2(c, p) ((c[p][2] * w + c[p][1]) * w + c[p][0])
`define ROW_2_DW(c, p) (c[p][2] * w + c[p][1])
`define ROW_7(c, p) (((((((c[p][7] * w + c[p][6]) * w + c[p][5]) * w + c[p][4]) * w + c[p][3]) * w + c[p][2]) * w + c[p][1]) * w + c[p][0])
`define ROW_7_DW(c, p) ((((((c[p][7] * w + c[p][6]) * w + c[p][5]) * w + c[p][4]) * w + c[p][3]) * w + c[p][2]) * w + c[p][1])
`define HORNER_9(r, x) (((((((((r[9] * (x) + r[8]) * (x) + r[7]) * (x) + r[6]) * (x) + r[5]) * (x) + r[4]) * (x) + r[3]) * (x) + r[2]) * (x) + r[1]) * (x) + r[0])
`define HORNER_9_DX(r, x) ((((((((9.0 * r[9] * (x) + 8.0 * r[8]) * (x) + 7.0 * r[7]) * (x) + 6.0 * r[6]) * (x) + 5.0 * r[5]) * (x) + 4.0 * r[4]) * (x) + 3.0 * r[3]) * (x) + 2.0 * r[2]) * (x) + r[1])
`define HORNER_3(r, x) (((r[3] * (x) + r[2]) * (x) + r[1]) * (x) + r[0])
`define HORNER_3_DX(r, x) ((3.0 * r[3] * (x) + 2.0 * r[2]) * (x) + r[1])

  // NMOS and PMOS to degrees 9 in u and 4 in w, pass device 3 and 2, switch 3 and 7
  function automatic int u_limit(int d);
    return (d == NMOS || d == PMOS) ? 9 : 3;
  endfunction

  function automatic int w_limit(int d);
    return (d == NMOS || d == PMOS) ? 4 : (d == PASS) ? 2 : 7;
  endfunction

  task inverter_current(int d, real u, real w, output real i, output real di_du, output real di_dw);
    real row [0:9];
    real row_dw [0:9];
    row[9] = `ROW_4(device[d], 9);
    row[8] = `ROW_4(device[d], 8);
    row[7] = `ROW_4(device[d], 7);
    row[6] = `ROW_4(device[d], 6);
    row[5] = `ROW_4(device[d], 5);
    row[4] = `ROW_4(device[d], 4);
    row[3] = `ROW_4(device[d], 3);
    row[2] = `ROW_4(device[d], 2);
    row[1] = `ROW_4(device[d], 1);
    row[0] = `ROW_4(device[d], 0);
    row_dw[9] = `ROW_4_DW(device_dw[d], 9);
    row_dw[8] = `ROW_4_DW(device_dw[d], 8);
    row_dw[7] = `ROW_4_DW(device_dw[d], 7);
    row_dw[6] = `ROW_4_DW(device_dw[d], 6);
    row_dw[5] = `ROW_4_DW(device_dw[d], 5);
    row_dw[4] = `ROW_4_DW(device_dw[d], 4);
    row_dw[3] = `ROW_4_DW(device_dw[d], 3);
    row_dw[2] = `ROW_4_DW(device_dw[d], 2);
    row_dw[1] = `ROW_4_DW(device_dw[d], 1);
    row_dw[0] = `ROW_4_DW(device_dw[d], 0);
    i = `HORNER_9(row, u);
    di_du = `HORNER_9_DX(row, u);
    di_dw = `HORNER_9(row_dw, u);
  endtask

  task inverter_value(int d, real u, real w, output real i);
    real row [0:9];
    row[9] = `ROW_4(device[d], 9);
    row[8] = `ROW_4(device[d], 8);
    row[7] = `ROW_4(device[d], 7);
    row[6] = `ROW_4(device[d], 6);
    row[5] = `ROW_4(device[d], 5);
    row[4] = `ROW_4(device[d], 4);
    row[3] = `ROW_4(device[d], 3);
    row[2] = `ROW_4(device[d], 2);
    row[1] = `ROW_4(device[d], 1);
    row[0] = `ROW_4(device[d], 0);
    i = `HORNER_9(row, u);
  endtask

  task pass_current(real u, real w, output real i, output real di_du, output real di_dw);
    real row [0:3];
    real row_dw [0:3];
    row[3] = `ROW_2(device[PASS], 3);
    row[2] = `ROW_2(device[PASS], 2);
    row[1] = `ROW_2(device[PASS], 1);
    row[0] = `ROW_2(device[PASS], 0);
    row_dw[3] = `ROW_2_DW(device_dw[PASS], 3);
    row_dw[2] = `ROW_2_DW(device_dw[PASS], 2);
    row_dw[1] = `ROW_2_DW(device_dw[PASS], 1);
    row_dw[0] = `ROW_2_DW(device_dw[PASS], 0);
    i = `HORNER_3(row, u);
    di_du = `HORNER_3_DX(row, u);
    di_dw = `HORNER_3(row_dw, u);
  endtask

  task pass_value(real u, real w, output real i);
    real row [0:3];
    row[3] = `ROW_2(device[PASS], 3);
    row[2] = `ROW_2(device[PASS], 2);
    row[1] = `ROW_2(device[PASS], 1);
    row[0] = `ROW_2(device[PASS], 0);
    i = `HORNER_3(row, u);
  endtask

  // The switch's w is its baseband level, which is fixed over a step, so its rows in w are
  // taken once a step and Newton's iterations only run Horner's rule in u.
  real switch_row [0:3];

  task switch_rows(real w);
    switch_row[3] = `ROW_7(device[SWITCH], 3);
    switch_row[2] = `ROW_7(device[SWITCH], 2);
    switch_row[1] = `ROW_7(device[SWITCH], 1);
    switch_row[0] = `ROW_7(device[SWITCH], 0);
  endtask

  task switch_current_at(real u, output real i, output real di_du);
    i = `HORNER_3(switch_row, u);
    di_du = `HORNER_3_DX(switch_row, u);
  endtask

  // degeneration to degree 5
`define HORNER_5(r, x) (((((r[5] * (x) + r[4]) * (x) + r[3]) * (x) + r[2]) * (x) + r[1]) * (x) + r[0])
`define HORNER_5_DX(r, x) ((((5.0 * r[5] * (x) + 4.0 * r[4]) * (x) + 3.0 * r[3]) * (x) + 2.0 * r[2]) * (x) + r[1])

  task curve(bit positive, real v, output real i, output real di_dv);
    if (positive) begin
      i = `HORNER_5(rn, v);
      di_dv = `HORNER_5_DX(rn, v);
    end
    else begin
      i = `HORNER_5(rp, v);
      di_dv = `HORNER_5_DX(rp, v);
    end
  endtask

  function real curve_value(bit positive, real v);
    return positive ? `HORNER_5(rn, v) : `HORNER_5(rp, v);
  endfunction

  // Newton solve of one half's SN, SP and OUT for its gates, the pass device gate and the
  // baseband node that its phase joins; returns the switch current into that node. Once a
  // correction is below CHORD_LIMIT the Jacobian is kept and only the currents are taken again,
  // since so near the root it barely changes.
  task solve_half(int half, real vgn, real vgp, real vmg, real vbb, output real switch_current);
    real sn, sp, out, d_sn, d_sp, d_out, dv_sn, dv_sp, dv_out, f_sn, f_sp, f_out;
    real j_nn, j_np, j_no, j_pn, j_pp, j_po, j_on, j_op, j_oo;
    real inverse [0:2][0:2];
    real det;
    real in_, in_u, in_w, ip, ip_u, ip_w, im, im_u, im_w, irn, irn_v, irp, irp_v, isw, isw_u;
    real k, gates_sn, gates_sp, gates_out, largest;
    int iteration;
    bit fresh;
    k = 2.0 / used_step;
    sn = 2.0 * node[half][SN] - previous[half][SN];
    sp = 2.0 * node[half][SP] - previous[half][SP];
    out = 2.0 * node[half][OUT] - previous[half][OUT];
    switch_rows(vbb - vbb0);

    // the gates' charge current, fixed over the step
    gates_sn = capacitance[SN][GN] * slope[half][GN] + capacitance[SN][GP] * slope[half][GP];
    gates_sp = capacitance[SP][GN] * slope[half][GN] + capacitance[SP][GP] * slope[half][GP];
    gates_out = capacitance[OUT][GN] * slope[half][GN] + capacitance[OUT][GP] * slope[half][GP];

    largest = 1.0;
    for (iteration = 0; iteration < NEWTON_LIMIT; iteration++) begin
      fresh = largest >= CHORD_LIMIT;
      if (fresh) begin
        inverter_current(NMOS, (vgn - sn) - (vgn0 - vsn0), (out - sn) - (vout0 - vsn0), in_, in_u, in_w);
        inverter_current(PMOS, (sp - vgp) - (vsp0 - vgp0), (sp - out) - (vsp0 - vout0), ip, ip_u, ip_w);
        pass_current((sp - vmg) - (vsp0 - vmg0), (sp - sn) - (vsp0 - vsn0), im, im_u, im_w);
        switch_current_at(out - vbb, isw, isw_u);
        curve(1, sn - vsn0, irn, irn_v);
        curve(0, vsp0 - sp, irp, irp_v);
      end
      else begin
        inverter_value(NMOS, (vgn - sn) - (vgn0 - vsn0), (out - sn) - (vout0 - vsn0), in_);
        inverter_value(PMOS, (sp - vgp) - (vsp0 - vgp0), (sp - out) - (vsp0 - vout0), ip);
        pass_value((sp - vmg) - (vsp0 - vmg0), (sp - sn) - (vsp0 - vsn0), im);
        isw = `HORNER_3(switch_row, out - vbb);
        irn = curve_value(1, sn - vsn0);
        irp = curve_value(0, vsp0 - sp);
      end
      dv_sn = k * (sn - node[half][SN]) - slope[half][SN];
      dv_sp = k * (sp - node[half][SP]) - slope[half][SP];
      dv_out = k * (out - node[half][OUT]) - slope[half][OUT];

      // Kirchhoff's current law at each node, currents leaving
      f_sn = irn - in_ - im - sn_other + gates_sn
             + capacitance[SN][SN] * dv_sn + capacitance[SN][SP] * dv_sp + capacitance[SN][OUT] * dv_out;
      f_sp = ip + im + sp_other - irp + gates_sp
             + capacitance[SP][SN] * dv_sn + capacitance[SP][SP] * dv_sp + capacitance[SP][OUT] * dv_out;
      f_out = in_ - ip + isw + gates_out
              + capacitance[OUT][SN] * dv_sn + capacitance[OUT][SP] * dv_sp + capacitance[OUT][OUT] * dv_out;

      if (fresh) begin
        j_nn = irn_v + in_u + in_w + im_w + k * capacitance[SN][SN];
        j_np = -im_u - im_w + k * capacitance[SN][SP];
        j_no = -in_w + k * capacitance[SN][OUT];
        j_pn = -im_w + k * capacitance[SP][SN];
        j_pp = ip_u + ip_w + im_u + im_w + irp_v + k * capacitance[SP][SP];
        j_po = -ip_w + k * capacitance[SP][OUT];
        j_on = -in_u - in_w + k * capacitance[OUT][SN];
        j_op = -ip_u - ip_w + k * capacitance[OUT][SP];
        j_oo = in_w + ip_w + isw_u + k * capacitance[OUT][OUT];

        // inverse by cofactors
        inverse[0][0] = j_pp * j_oo - j_po * j_op;
        inverse[0][1] = j_no * j_op - j_np * j_oo;
        inverse[0][2] = j_np * j_po - j_no * j_pp;
        inverse[1][0] = j_po * j_on - j_pn * j_oo;
        inverse[1][1] = j_nn * j_oo - j_no * j_on;
        inverse[1][2] = j_no * j_pn - j_nn * j_po;
        inverse[2][0] = j_pn * j_op - j_pp * j_on;
        inverse[2][1] = j_np * j_on - j_nn * j_op;
        inverse[2][2] = j_nn * j_pp - j_np * j_pn;
        det = j_nn * inverse[0][0] + j_np * inverse[1][0] + j_no * inverse[2][0];
        if (det == 0.0) $fatal(1, "tarpon_model: singular Jacobian at step %0d", steps);
        for (int r = 0; r < 3; r++)
          for (int c = 0; c < 3; c++) inverse[r][c] /= det;
      end

      d_sn = -(inverse[0][0] * f_sn + inverse[0][1] * f_sp + inverse[0][2] * f_out);
      d_sp = -(inverse[1][0] * f_sn + inverse[1][1] * f_sp + inverse[1][2] * f_out);
      d_out = -(inverse[2][0] * f_sn + inverse[2][1] * f_sp + inverse[2][2] * f_out);
      sn += d_sn;
      sp += d_sp;
      out += d_out;
      largest = d_sn < 0 ? -d_sn : d_sn;
      if ((d_sp < 0 ? -d_sp : d_sp) > largest) largest = d_sp < 0 ? -d_sp : d_sp;
      if ((d_out < 0 ? -d_out : d_out) > largest) largest = d_out < 0 ? -d_out : d_out;
      if (largest < NEWTON_TOLERANCE) break;
    end
    if (iteration == NEWTON_LIMIT) $fatal(1, "tarpon_model: Newton did not converge at step %0d", steps);

    slope[half][SN] = k * (sn - node[half][SN]) - slope[half][SN];
    slope[half][SP] = k * (sp - node[half][SP]) - slope[half][SP];
    slope[half][OUT] = k * (out - node[half][OUT]) - slope[half][OUT];
    previous[half][SN] = node[half][SN];
    previous[half][SP] = node[half][SP];
    previous[half][OUT] = node[half][OUT];
    node[half][SN] = sn;
    node[half][SP] = sp;
    node[half][OUT] = out;
    switch_current = `HORNER_3(switch_row, out - vbb);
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
    real n_drive, p_drive, vmg, k, sign, vgn, vgp;
    real into [0:3];
    real switch_current;
    int target;

    if (used_step == 0.0) begin
      if (!(step > 0.0)) $fatal(1, "tarpon_model: step must be positive");
      used_step = step;
      for (int f = 0; f < 4; f++) discretise(f, used_step);
      decay = $exp(-used_step / (rbb * cbb));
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
    baseband[IP] = vcm + (baseband[IP] - vcm) * decay + rbb * (1.0 - decay) * into[IP];
    baseband[IN] = vcm + (baseband[IN] - vcm) * decay + rbb * (1.0 - decay) * into[IN];
    baseband[QP] = vcm + (baseband[QP] - vcm) * decay + rbb * (1.0 - decay) * into[QP];
    baseband[QN] = vcm + (baseband[QN] - vcm) * decay + rbb * (1.0 - decay) * into[QN];

    i_out = into[IP] - into[IN];
    q_out = into[QP] - into[QN];
    steps++;
  end

endmodule
