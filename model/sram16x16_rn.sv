// sram16x16_rn: real-number model of the rhbd_sram16x16 macro (16 words x 16 bits, RHBD 12T).
//
// Pins as the transistor macro's, no supplies. CLK high is the precharge phase, CLK low the
// access phase (one access per 20 ns cycle). A, WE and D are taken at CLK fall, as the macro's
// input latches do (open while CLK is high, closed at its fall): set up before the fall, held
// until the rise, so an operation driven just after a rise is done in that same cycle. Every parameter is a
// real read at time 0 from its own plusarg (+t_wl_ns=...); a missing one is $fatal. The values come
// from block simulations at one corner (python/rhbd/model_params.py; docs/model.md).
//
// A read of word A, with t = 0 at CLK fall:
//   wordline          t_wl                           = t_wl_ns
//   bitline split     v_split(t) = I_read (t - t_wl) / C_bl,  at most VDD
//   sense enable      t_se = t_wl + t_wldum + t_se0 + SES x t_step
//   decision          right when v_split(t_se) > os_bound, else every bit unknown (x)
//   output            Q = the word at t_se + t_sa; held until the next read's output time
//   access            t_access = t_se + t_sa - t_wl  (wordline edge to Q, as the read bench)
// A write of D at word A:
//   wordline pulse    from CLK fall + t_wl to the following CLK rise + t_wloff
//   the cell flips    when the pulse is at least t_write; else it keeps its old value
// Supply: each cycle draws q_read_fc or q_write_fc; the average current is printed at the end
// (fC / ns = uA).
`timescale 1ns / 1ps

module sram16x16_rn (
    input         CLK,
    input  [3:0]  A,
    input         WE,
    input  [15:0] D,
    output [15:0] Q,
    input  [3:0]  SES
);
  // ---------------------------------------------------------------- parameters (plusargs)
  real vdd_v;        // supply, V
  real t_wl_ns;      // CLK fall to the selected wordline's edge (both 50 %)
  real t_wloff_ns;   // CLK rise to the write wordline's closing edge
  real t_wldum_ns;   // wordline edge to the dummy wordline's edge (the SE delay's input)
  real t_se0_ns;     // SE delay at setting 0
  real t_step_ns;    // SE delay step a setting
  real i_read_ua;    // the cell's read current
  real c_bl_ff;      // the bitline's capacitance
  real os_bound_mv;  // least split the sense amps read right (trip point + k sigma)
  real t_sa_ns;      // SE to Q: the sense amp, its latch and output
  real t_write_ns;   // wordline edge to the cell flipped
  real q_read_fc;    // charge a read cycle
  real q_write_fc;   // charge a write cycle

  task automatic get(input string name, output real value);
    string fmt;
    fmt = {name, "=%f"};
    if (!$value$plusargs(fmt, value)) $fatal(1, "sram16x16_rn: plusarg +%s=<real> missing", name);
  endtask

  initial begin
    get("vdd_v", vdd_v);
    get("t_wl_ns", t_wl_ns);
    get("t_wloff_ns", t_wloff_ns);
    get("t_wldum_ns", t_wldum_ns);
    get("t_se0_ns", t_se0_ns);
    get("t_step_ns", t_step_ns);
    get("i_read_ua", i_read_ua);
    get("c_bl_ff", c_bl_ff);
    get("os_bound_mv", os_bound_mv);
    get("t_sa_ns", t_sa_ns);
    get("t_write_ns", t_write_ns);
    get("q_read_fc", q_read_fc);
    get("q_write_fc", q_write_fc);
    if (c_bl_ff <= 0.0 || i_read_ua < 0.0 || t_step_ns <= 0.0)
      $fatal(1, "sram16x16_rn: c_bl_ff, i_read_ua and t_step_ns must be positive");
  end

  // ---------------------------------------------------------------- the equations
  // split on the bitline pair t_ns after the wordline edge, mV (uA x ns / fF = V)
  function automatic real split_mv(input real t_ns);
    real v;
    v = (t_ns > 0.0) ? i_read_ua * t_ns / c_bl_ff : 0.0;
    if (v > vdd_v) v = vdd_v;
    return 1000.0 * v;
  endfunction

  // SE's edge after the wordline's edge, ns
  function automatic real t_se_ns(input [3:0] ses);
    return t_wldum_ns + t_se0_ns + ses * t_step_ns;
  endfunction

  // ---------------------------------------------------------------- state
  reg  [15:0] mem [0:15];
  reg  [15:0] q_out;
  reg  [3:0]  a_c;          // this cycle's latched inputs
  reg         we_c;
  reg  [15:0] d_c;
  real        t_fall;       // this cycle's CLK fall; -1 once its write has been judged
  real        q_fc = 0.0;   // charge drawn so far
  real        t_first = -1.0;
  integer     n_reads = 0, n_writes = 0, n_bad_reads = 0, n_bad_writes = 0;
  real        last_access_ns = 0.0, last_split_mv = 0.0;
  integer     i;

  assign Q = q_out;

  initial begin
    for (i = 0; i < 16; i = i + 1) mem[i] = 16'hxxxx;   // power-up: unknown
    q_out = 16'hxxxx;
    t_fall = -1.0;
  end

  // CLK fall: the input latches close on this cycle's A, WE and D, and the access phase starts
  always @(negedge CLK) begin
    a_c  = A;
    we_c = WE;
    d_c  = D;
    t_fall = $realtime;
    if (t_first < 0.0) t_first = $realtime;
    q_fc = q_fc + (WE ? q_write_fc : q_read_fc);
    if (WE) n_writes = n_writes + 1; else n_reads = n_reads + 1;
    if (!we_c) read_word(a_c, SES);
  end

  // CLK rise: a write's wordline closes t_wloff later, so its pulse is now known
  always @(posedge CLK) begin
    if (we_c === 1'b1 && t_fall >= 0.0) begin
      if (($realtime + t_wloff_ns) - (t_fall + t_wl_ns) >= t_write_ns)
        mem[a_c] = d_c;
      else
        n_bad_writes = n_bad_writes + 1;     // the cell keeps its old value
    end
    t_fall = -1.0;
  end

  task automatic read_word(input [3:0] a, input [3:0] ses);
    real tse, sp, t_q;
    reg [15:0] w;
    tse = t_se_ns(ses);
    sp  = split_mv(tse);
    t_q = t_wl_ns + tse + t_sa_ns;             // from CLK fall
    if (sp > os_bound_mv) w = mem[a];
    else begin
      w = 16'hxxxx;                            // below the bound: not a read
      n_bad_reads = n_bad_reads + 1;
    end
    last_access_ns = tse + t_sa_ns;
    last_split_mv = sp;
    q_out <= #(t_q) w;
  endtask

  // the model's own figures, printed at the end
  final begin
    if (t_first >= 0.0 && $realtime > t_first)
      $display("model_i_avg_ua = %0.4f", q_fc / ($realtime - t_first));
    $display("model_t_access_ns = %0.4f", t_se_ns(SES) + t_sa_ns);
    $display("model_split_se_mv = %0.2f", split_mv(t_se_ns(SES)));
    $display("model_bad_reads = %0d", n_bad_reads);
    $display("model_bad_writes = %0d", n_bad_writes);
  end
endmodule
