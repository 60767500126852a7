module rieva_model #(
  // int_bp: capacitors in farads
  parameter real CIN = 350.0e-15,
  parameter real CD = 350.0e-15,
  parameter real CC1 = 1.75e-12,
  parameter real C2A = 11.06e-12,
  parameter real BANK_A = 33.18e-12,
  parameter real C3A = 700.0e-15,
  parameter real C4A = 700.0e-15,
  parameter real CP_SUM_A = 60.0e-15,
  parameter real CP_INM_A = 30.0e-15,

  // int_lp
  parameter real CC2 = 1.75e-12,
  parameter real C2B = 11.06e-12,
  parameter real BANK_B = 33.18e-12,
  parameter real C3B = 1.05e-12,
  parameter real C4B = 1.05e-12,
  parameter real CP_SUM_B = 60.0e-15,
  parameter real CP_INM_B = 30.0e-15,

  // open-loop gain of each amplifier: pairs of output level against vcm (V) and gain (dB),
  // read between points and held beyond the ends
  parameter string BP_GAIN_TABLE = "-0.2 71.42 -0.1 71.57 0.0 71.66 0.1 71.10 0.2 68.85",
  parameter string LP_GAIN_TABLE = "-0.2 72.28 -0.1 72.43 0.0 72.41 0.1 71.77 0.2 69.37",

  // charge that int_lp's switches add to that of Cc2 each cycle: pairs of out_bp against vcm (V)
  // and charge (fC), read and held as the gain tables
  parameter string LP_CHARGE_TABLE = "-0.2 0.0 0.2 0.0",

  // input offset of each amplifier
  parameter real BP_OFFSET = 0.0,
  parameter real LP_OFFSET = 0.0,

  parameter real HEADROOM = 0.15,
  parameter bit FINITE_GAIN_INSENSITIVE = 1'b1
) (
  input  real  vdd,
  input  real  vss,
  input  real  vcm,
  input  real  iref,
  input  logic clk,
  input  real  vin,
  input  logic range_sel,
  input  logic clear,
  output real  out_bp,
  output real  out_lp,
  output logic p2_out
);

  localparam int BP = 0;
  localparam int LP = 1;
  localparam int CHARGE = 2;
  localparam int NEWTON_STEPS = 30;
  localparam real NEWTON_TOLERANCE = 1.0e-13;
  localparam int SIMPSON_STEPS = 8;

  // state against vcm: outputs, charge at the floating plate of C2, and the inverting input
  // at the end of the hold phase, which C3 keeps (the sum node at the end of either phase
  // for the plain integrator)
  real x_bp = 0.0, x_lp = 0.0;
  real q_bp = 0.0, q_lp = 0.0;
  real held_bp = 0.0, held_lp = 0.0;
  real sampled_bp = 0.0;
  logic powered;

  localparam int TABLE_SIZE = 64;

  real table_x[3][TABLE_SIZE];
  real table_y[3][TABLE_SIZE];
  int table_points[3];
  bit tables_read = 1'b0;

  task automatic read_table(input int side, input string text);
    string token;
    real values[2 * TABLE_SIZE];
    int count;
    token = "";
    count = 0;
    for (int k = 0; k <= text.len(); k++) begin
      if (k == text.len() || text[k] == " ") begin
        if (token.len() > 0 && count < 2 * TABLE_SIZE) values[count++] = token.atoreal();
        token = "";
      end else begin
        token = {token, text.substr(k, k)};
      end
    end
    if (count < 4 || count % 2 || count == 2 * TABLE_SIZE)
      $fatal(1, "rieva_model: a table needs 2 to %0d pairs, %0d numbers given", TABLE_SIZE - 1, count);
    table_points[side] = count / 2;
    for (int k = 0; k < count / 2; k++) begin
      table_x[side][k] = values[2 * k];
      table_y[side][k] = values[2 * k + 1];
      if (k > 0 && table_x[side][k] <= table_x[side][k - 1])
        $fatal(1, "rieva_model: the levels of a table must rise");
    end
  endtask

  task automatic read_tables();
    if (!tables_read) begin
      read_table(BP, BP_GAIN_TABLE);
      read_table(LP, LP_GAIN_TABLE);
      read_table(CHARGE, LP_CHARGE_TABLE);
      tables_read = 1'b1;
    end
  endtask

  initial read_tables();

  function automatic real table_value(input int side, input real x);
    int last;
    real weight;
    last = table_points[side] - 1;
    if (x <= table_x[side][0]) return table_y[side][0];
    if (x >= table_x[side][last]) return table_y[side][last];
    for (int k = 1; k <= last; k++)
      if (x <= table_x[side][k]) begin
        weight = (x - table_x[side][k - 1]) / (table_x[side][k] - table_x[side][k - 1]);
        return table_y[side][k - 1] + weight * (table_y[side][k] - table_y[side][k - 1]);
      end
    return table_y[side][last];
  endfunction

  function automatic real gain(input int side, input real x);
    return 10.0 ** (table_value(side, x) / 20.0);
  endfunction

  // inverting input against vcm that holds the output at x: offset - integral of dx / A(x)
  function automatic real ota_input(input int side, input real x);
    real h, sum;
    h = x / SIMPSON_STEPS;
    sum = 1.0 / gain(side, 0.0) + 1.0 / gain(side, x);
    for (int k = 1; k < SIMPSON_STEPS; k++)
      sum += (k % 2 ? 4.0 : 2.0) / gain(side, k * h);
    return (side == BP ? BP_OFFSET : LP_OFFSET) - sum * h / 3.0;
  endfunction

  function automatic real clip(input real x);
    real low, high;
    low = vss + HEADROOM - vcm;
    high = vdd - HEADROOM - vcm;
    return x < low ? low : (x > high ? high : x);
  endfunction

  // Hold phase. C4 joins inm, whose charge is kept, and the sum node sits at vcm:
  // (C3 + Cp + C4) v2' - C4 x' = (C3 + Cp) v2 - C4 x, with v2' = ota_input(x').
  // The plain integrator keeps C2 in feedback instead: C2 (v2' - x') + Cp v2' = q + Cp v2.
  function automatic real hold(input int side, input real x, input real held, input real q);
    real c3, c4, cp, c2, rhs, f, slope, step, x_new, v2;
    c3 = side == BP ? C3A : C3B;
    c4 = side == BP ? C4A : C4B;
    cp = side == BP ? CP_INM_A : CP_INM_B;
    c2 = capacitance_c2(side);
    x_new = x;
    if (FINITE_GAIN_INSENSITIVE) begin
      rhs = (c3 + cp) * held - c4 * x;
      for (int k = 0; k < NEWTON_STEPS; k++) begin
        v2 = ota_input(side, x_new);
        f = (c3 + cp + c4) * v2 - c4 * x_new - rhs;
        slope = -(c3 + cp + c4) / gain(side, x_new) - c4;
        step = f / slope;
        x_new -= step;
        if ((step < 0.0 ? -step : step) < NEWTON_TOLERANCE) break;
      end
    end else begin
      cp += side == BP ? CP_SUM_A : CP_SUM_B;
      rhs = q + cp * held;
      for (int k = 0; k < NEWTON_STEPS; k++) begin
        v2 = ota_input(side, x_new);
        f = c2 * (v2 - x_new) + cp * v2 - rhs;
        slope = -(c2 + cp) / gain(side, x_new) - c2;
        step = f / slope;
        x_new -= step;
        if ((step < 0.0 ? -step : step) < NEWTON_TOLERANCE) break;
      end
    end
    return clip(x_new);
  endfunction

  function automatic real capacitance_c2(input int side);
    if (side == BP) return C2A + (range_sel ? BANK_A : 0.0);
    return C2B + (range_sel ? BANK_B : 0.0);
  endfunction

  // Integration phase. The sum node and the floating plate of C2 join; inm keeps its charge,
  // so v1 = (1 + Cp/C3) (v2 - held), and charge on the joined node gives
  // Cp (v2 - held) + (C2 + Cbranch + Cpsum) v1 - (C2 + Cfeedback) x = rhs,
  // where rhs is the charge brought in by the branches.
  task automatic integrate(input int side, input real held, input real q, input real rhs,
                           output real x, output real q_new, output real v2_end);
    real c2, c3, cp, cp_sum, branch, feedback, f, slope, step, v1, v2, factor;
    c2 = capacitance_c2(side);
    c3 = side == BP ? C3A : C3B;
    cp = side == BP ? CP_INM_A : CP_INM_B;
    cp_sum = side == BP ? CP_SUM_A : CP_SUM_B;
    branch = side == BP ? CIN + CD + CC1 : CC2;
    feedback = side == BP ? CD : 0.0;
    factor = FINITE_GAIN_INSENSITIVE ? 1.0 + cp / c3 : 1.0;
    x = -(rhs + q) / (c2 + feedback);
    for (int k = 0; k < NEWTON_STEPS; k++) begin
      v2 = ota_input(side, x);
      if (FINITE_GAIN_INSENSITIVE) begin
        v1 = factor * (v2 - held);
        f = cp * (v2 - held) + (c2 + branch + cp_sum) * v1 - (c2 + feedback) * x - rhs - q;
        slope = -(cp + (c2 + branch + cp_sum) * factor) / gain(side, x) - (c2 + feedback);
      end else begin
        v1 = v2;
        f = (c2 + branch + cp + cp_sum) * v1 - (c2 + feedback) * x - rhs - (q + (cp + cp_sum) * held);
        slope = -(c2 + branch + cp + cp_sum) / gain(side, x) - (c2 + feedback);
      end
      step = f / slope;
      x -= step;
      if ((step < 0.0 ? -step : step) < NEWTON_TOLERANCE) break;
    end
    x = clip(x);
    v2_end = ota_input(side, x);
    v1 = FINITE_GAIN_INSENSITIVE ? factor * (v2_end - held) : v2_end;
    q_new = c2 * (v1 - x);
  endtask

  always_comb powered = vdd > 1.0 && vdd < 1.4 && iref > 50.0e-9 && iref < 200.0e-9;

  // p1: int_lp integrates out_bp sampled at the end of p2, int_bp holds
  always @(posedge clk) begin
    real v2_end;
    read_tables();
    if (!powered || clear) begin
      reset_state();
    end else begin
      sampled_bp = x_bp;
      integrate(LP, held_lp, q_lp, -CC2 * sampled_bp - 1.0e-15 * table_value(CHARGE, sampled_bp),
                x_lp, q_lp, v2_end);
      if (!FINITE_GAIN_INSENSITIVE) held_lp = v2_end;
      x_bp = hold(BP, x_bp, held_bp, q_bp);
      held_bp = ota_input(BP, x_bp);
      if (!FINITE_GAIN_INSENSITIVE) q_bp = capacitance_c2(BP) * (held_bp - x_bp);
    end
  end

  // p2: int_lp holds, int_bp integrates vin sampled at the end of p1
  always @(negedge clk) begin
    real v2_end;
    read_tables();
    if (!powered || clear) begin
      reset_state();
    end else begin
      x_lp = hold(LP, x_lp, held_lp, q_lp);
      held_lp = ota_input(LP, x_lp);
      if (!FINITE_GAIN_INSENSITIVE) q_lp = capacitance_c2(LP) * (held_lp - x_lp);
      integrate(BP, held_bp, q_bp, -CIN * (vin - vcm) + CC1 * x_lp, x_bp, q_bp, v2_end);
      if (!FINITE_GAIN_INSENSITIVE) held_bp = v2_end;
    end
  end

  // a bank that is switched out is shorted, and takes its share of the charge with it
  always @(negedge range_sel) begin
    q_bp = q_bp * C2A / (C2A + BANK_A);
    q_lp = q_lp * C2B / (C2B + BANK_B);
  end

  task automatic reset_state();
    q_bp = 0.0;
    q_lp = 0.0;
    x_bp = 0.0;
    x_lp = 0.0;
    held_bp = ota_input(BP, 0.0);
    held_lp = ota_input(LP, 0.0);
  endtask

  assign out_bp = powered ? vcm + x_bp : vss;
  assign out_lp = powered ? vcm + x_lp : vss;
  assign p2_out = powered && !clk;

endmodule
