// ketref_ctrl_tb: self-checking bench of the test-mode controller, alone and driving the real-number model
`timescale 1ns / 1ps

module ketref_ctrl_tb;

  logic       RST_N, TEN, TCK, TDI;
  logic [2:0] TAP_EN, TST_EN;

  ketref_ctrl dut (.RST_N, .TEN, .TCK, .TDI, .TAP_EN, .TST_EN);

  // the chip around it: the real-number model's mux driven by the controller, the tester on ATEST_F/S
  real VDD = 1.2, VSS = 0.0, VBG = 0.4, IBIAS = 5.0e-6, ATEST_F = 0.0;
  wire real VRHIGH, VRMID, VRLOW, ATEST_S;
  ketref_model model (.VDD, .VSS, .VBG, .IBIAS, .VRHIGH, .VRMID, .VRLOW, .ATEST_F, .ATEST_S,
                      .TAP_EN_H(TAP_EN[2]), .TAP_EN_M(TAP_EN[1]), .TAP_EN_L(TAP_EN[0]),
                      .TST_EN_H(TST_EN[2]), .TST_EN_M(TST_EN[1]), .TST_EN_L(TST_EN[0]));

  int checks   = 0;
  int failures = 0;

  // expected state, kept by the bench from the protocol (not from the DUT)
  logic [2:0] exp_tap, exp_tst;

  localparam logic [2:0] H = 3'b100, M = 3'b010, L = 3'b001, NONE = 3'b000;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL t=%t: %s (TAP_EN=%b TST_EN=%b, expected TAP_EN=%b TST_EN=%b)",
               $time, what, TAP_EN, TST_EN, exp_tap, exp_tst);
    end
  endtask

  task automatic check_state(input string what);
    check(TAP_EN === exp_tap && TST_EN === exp_tst, what);
  endtask

  // ---- break-before-make, on every output change and every TCK edge ----
  task automatic check_bbm(input string where);
    // reduction XOR is X if any bit is X or Z ($isunknown misbehaves here in Icarus 13)
    check((^{TAP_EN, TST_EN}) !== 1'bx, {where, ": outputs known"});
    check((TST_EN & TAP_EN) == 3'b000, {where, ": no TST_EN high while its tap is closed"});
    check($countones(TST_EN) <= 1, {where, ": at most one buffer's test paths on"});
  endtask

  logic [2:0] tap_before, tst_before;
  // sampled a moment after the change, once every flop of the edge has updated
  always @(TAP_EN or TST_EN) begin
    #0.01;
    check_bbm("output change");
  end
  always @(posedge TCK) begin
    tap_before = TAP_EN;
    tst_before = TST_EN;
    #1;
    check_bbm("TCK edge");
    check(!(TAP_EN !== tap_before && TST_EN !== tst_before),
          "TAP_EN and TST_EN do not change on the same edge");
    check(!(tst_before != 3'b000 && TST_EN != 3'b000 && TST_EN != tst_before),
          "TST_EN never moves from one buffer straight to another");
  end

  // ---- stimulus: inputs change while TCK is low; TCK period 100 ns ----
  task automatic tick();
    #50 TCK = 1'b1;
    #50 TCK = 1'b0;
  endtask

  task automatic shift_bits(input logic [7:0] bits, input int n);   // MSB of the n bits first
    for (int i = n - 1; i >= 0; i--) begin
      TEN = 1'b1;
      TDI = bits[i];
      tick();
      check_state("outputs hold while shifting");
    end
    TEN = 1'b0;
    TDI = 1'b0;
  endtask

  function automatic logic [2:0] decode(input logic [7:0] bits, input int n);
    logic [2:0] w = bits[2:0];
    if (n < 3) return NONE;
    if (w == H || w == M || w == L) return w;
    return NONE;
  endfunction

  // apply edge + three steps, checking the state after each edge
  task automatic apply_and_step(input logic [2:0] sel, input string name);
    tick();
    check_state({name, ": apply edge leaves outputs unchanged"});
    tick();
    exp_tst = 3'b000;
    check_state({name, ": step 1 all TST_EN low"});
    tick();
    exp_tap = ~sel;
    check_state({name, ": step 2 taps set"});
    tick();
    exp_tst = sel;
    check_state({name, ": step 3 TST_EN set"});
    tick();
    check_state({name, ": idle after the sequence"});
  endtask

  task automatic run_word(input logic [7:0] bits, input int n, input string name);
    shift_bits(bits, n);
    apply_and_step(decode(bits, n), name);
  endtask

  task automatic do_reset();
    RST_N = 1'b0;
    #5;
    exp_tap = 3'b111;
    exp_tst = 3'b000;
    check_state("RST_N low gives normal mode at once (asynchronous)");
    tick();
    check_state("held in normal mode while RST_N low");
    RST_N = 1'b1;
    #5;
    tick();
    tick();
    check_state("no word applied after reset without shifting");
  endtask

  // reset at a point of a sequence: shift a word selecting sel, run k edges with TEN low, then reset
  task automatic reset_at(input logic [2:0] sel, input int k, input string name);
    shift_bits({5'b0, sel}, 3);
    for (int i = 0; i < k; i++) begin
      tick();
      if (i == 1) exp_tst = 3'b000;
      if (i == 2) exp_tap = ~sel;
      if (i == 3) exp_tst = sel;
      check_state({name, ": step before reset"});
    end
    #10;
    RST_N = 1'b0;
    #5;
    exp_tap = 3'b111;
    exp_tst = 3'b000;
    check_state({name, ": RST_N gives normal mode at once"});
    #20 RST_N = 1'b1;
    tick();
    tick();
    check_state({name, ": still normal after reset released"});
  endtask

  // ---- around the model: each selection reads its buffer back, normal mode restores the references ----
  localparam realtime T_SETTLE = 5000.0;  // ns: Cdec / gm is 17 ns, the tester's 100 pF on the sense path 0.1 us
  real vr_norm [0:2];
  real vr_now [0:2];

  task automatic read_refs();
    vr_now[0] = VRHIGH;
    vr_now[1] = VRMID;
    vr_now[2] = VRLOW;
  endtask

  function automatic real absr(input real v);
    return v < 0.0 ? -v : v;
  endfunction

  // k: 0 H, 1 M, 2 L. The tester forces the tap + 20 mV (so a force path that does not conduct shows) and
  // loads ATEST_S with i = V / R_TESTER. As the model gives them, the read ATEST_S - ATEST_F departs from
  // the buffer's offset VOS by two terms: the drop i R_SENSE on the sense path (ATEST_S against VRx), and
  // the input error i / g that the follower needs to source i (VRx against ATEST_F + VOS), g being the
  // slope of its class-AB table at rest. Bounds: the drop plus 5 % and 1 uV; the error with g taken as
  // the chord over +-12.5 mV, plus 50 % for the table's bend at rest, and 1 uV.
  task automatic model_readback(input int k, input string name);
    real tap, vos, rs, i, g, drop, err_s, err_b, tol_s, tol_b;
    logic [2:0] sel;
    sel = 3'b100 >> k;
    tap = (k == 0) ? 0.8 : (k == 1) ? 0.6 : 0.4;
    vos = (k == 0) ? model.VOS_H : (k == 1) ? model.VOS_M : model.VOS_L;
    rs  = (k == 0) ? model.R_SENSE_H : (k == 1) ? model.R_SENSE_M : model.R_SENSE_L;
    g = (model.curve[k * model.NPT + model.NPT / 2 + 1] - model.curve[k * model.NPT + model.NPT / 2 - 1])
        / (2.0 * model.DV_STEP);
    ATEST_F = tap + 0.020;             // stepped while no test path is on
    run_word({5'b0, sel}, 3, {name, ": select"});
    #(T_SETTLE);
    read_refs();
    i = ATEST_F / model.R_TESTER;
    err_s = ATEST_S - vr_now[k];
    tol_s = 1.05 * i * rs + 1.0e-6;
    err_b = vr_now[k] - ATEST_F - vos;
    tol_b = 1.5 * i / g + 1.0e-6;
    $display("# model %s: read %.4f mV, offset %.4f mV; sense drop %.4f mV (bound %.4f), buffer error %.4f mV (bound %.4f)",
             name, (ATEST_S - ATEST_F) * 1e3, vos * 1e3, err_s * 1e3, tol_s * 1e3, err_b * 1e3, tol_b * 1e3);
    check(g > 0.0, $sformatf("%s: the model's class-AB table rises at rest", name));
    check(absr(err_s) <= tol_s, $sformatf("%s: ATEST_S reads the selected buffer's output", name));
    check(absr(err_b) <= tol_b, $sformatf("%s: the selected buffer follows ATEST_F with its offset", name));
    for (int j = 0; j < 3; j++)
      if (j != k)
        check(absr(vr_now[j] - vr_norm[j]) <= 10.0e-6, $sformatf("%s: reference %0d not selected stays", name, j));
  endtask

  task automatic model_normal(input string name);
    #(T_SETTLE);
    read_refs();
    // settled within a twentieth of row 4's 0.2 mV
    for (int j = 0; j < 3; j++)
      check(absr(vr_now[j] - vr_norm[j]) <= 10.0e-6,
            $sformatf("%s: reference %0d back to its normal value (%.4f mV off)", name, j, (vr_now[j] - vr_norm[j]) * 1e3));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    TCK = 1'b0; TEN = 1'b0; TDI = 1'b0; RST_N = 1'b1;
    exp_tap = 3'b111; exp_tst = 3'b000;
    #10;
    do_reset();

    // each selection, from normal mode, then leave
    run_word(8'b100, 3, "select H");
    run_word(8'b000, 3, "leave from H");
    run_word(8'b010, 3, "select M");
    run_word(8'b000, 3, "leave from M");
    run_word(8'b001, 3, "select L");
    run_word(8'b000, 3, "leave from L");

    // garbled words from normal mode select none
    run_word(8'b110, 3, "garbled 110 from normal");
    run_word(8'b101, 3, "garbled 101 from normal");
    run_word(8'b111, 3, "garbled 111 from normal");
    run_word(8'b011, 3, "garbled 011 from normal");
    run_word(8'b000, 3, "none 000 from normal");

    // garbled words in test mode leave it
    run_word(8'b001, 3, "select L");
    run_word(8'b011, 3, "garbled 011 leaves L");
    run_word(8'b100, 3, "select H");
    run_word(8'b111, 3, "garbled 111 leaves H");

    // straight from one buffer to another
    run_word(8'b010, 3, "select M");
    run_word(8'b100, 3, "M to H");
    run_word(8'b001, 3, "H to L");
    run_word(8'b010, 3, "L to M");
    run_word(8'b010, 3, "M again");

    // TEN dropped in the middle of a word: selects none (leaves M)
    run_word(8'b01, 2, "cut after 2 bits leaves M");
    run_word(8'b1, 1, "cut after 1 bit from normal");
    run_word(8'b100, 3, "select H");
    run_word(8'b10, 2, "cut after 2 bits (10) leaves H");

    // a longer word: the last three bits count
    run_word(8'b1001, 4, "4 bits 1001 selects L");
    run_word(8'b00100, 5, "5 bits 00100 selects H");
    run_word(8'b000, 3, "leave from H");

    // RST_N in every state of the sequencer, for each selection
    for (int i = 0; i < 3; i++) begin
      logic [2:0] s;
      s = (i == 0) ? H : (i == 1) ? M : L;
      for (int k = 0; k <= 5; k++) reset_at(s, k, $sformatf("reset %b after %0d TEN-low edges", s, k));
    end
    // RST_N in the middle of shifting
    shift_bits(8'b1, 1);
    TEN = 1'b1; TDI = 1'b0;
    #20 RST_N = 1'b0;
    #5 check_state("reset mid-shift: normal mode");
    #10 RST_N = 1'b1;
    TEN = 1'b0;
    tick(); tick(); tick(); tick();
    check_state("reset mid-shift: partial word discarded");
    // RST_N while leaving test mode, after step 1
    run_word(8'b010, 3, "select M");
    shift_bits(8'b000, 3);
    tick(); tick();
    exp_tst = 3'b000;
    check_state("leaving M: step 1");
    RST_N = 1'b0;
    #5;
    exp_tap = 3'b111;
    check_state("reset while leaving: normal mode");
    #10 RST_N = 1'b1;
    tick(); tick();

    // the controller still works after all of it
    run_word(8'b001, 3, "select L at the end");
    run_word(8'b000, 3, "leave at the end");

    // around the model: normal values first, then each buffer read back and normal mode restored
    #(T_SETTLE);
    read_refs();
    for (int j = 0; j < 3; j++) vr_norm[j] = vr_now[j];
    check(absr(vr_norm[0] - 0.8) < 5e-3 && absr(vr_norm[1] - 0.6) < 5e-3 && absr(vr_norm[2] - 0.4) < 5e-3,
          $sformatf("model: references in normal mode near 0.8, 0.6, 0.4 V (%.4f %.4f %.4f)", vr_norm[0], vr_norm[1], vr_norm[2]));
    model_readback(0, "H");
    run_word(8'b000, 3, "model leave H");
    model_normal("model after H");
    model_readback(1, "M");
    model_readback(2, "M to L");
    run_word(8'b000, 3, "model leave L");
    model_normal("model after L");
    model_readback(0, "H again");
    RST_N = 1'b0;
    #20 RST_N = 1'b1;
    exp_tap = 3'b111; exp_tst = 3'b000;
    model_normal("model after RST_N in test mode");

    $display("result: %0d checks, %0d failed", checks, failures);
    $finish(0);
  end

  // a hung bench is a failure too: run_logic.sh sees no "result:" line
  initial begin
    #1ms;
    $display("TIMEOUT: bench did not finish");
    $fatal(1);
  end

endmodule
