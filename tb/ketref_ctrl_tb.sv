// ketref_ctrl_tb: self-checking bench of the test-mode controller, alone and driving the real-number model
`timescale 1ns / 1ps

module ketref_ctrl_tb;

  logic       RST_N, TEN, TCK, TDI;
  logic [2:0] TAP_EN, FRC_EN, SNS_EN;

  ketref_ctrl dut (.RST_N, .TEN, .TCK, .TDI, .TAP_EN, .FRC_EN, .SNS_EN);

  // the chip around it: the real-number model's mux driven by the controller, the tester on ATEST_F/S
  real VDD = 1.2, VSS = 0.0, VBG = 0.4, IBIAS = 5.0e-6, ATEST_F = 0.0;
  logic EN = 1'b1;
  wire real VRHIGH, VRMID, VRLOW, ATEST_S;
  ketref_model model (.VDD, .VSS, .VBG, .IBIAS, .VRHIGH, .VRMID, .VRLOW, .ATEST_F, .ATEST_S, .EN,
                      .TAP_EN_H(TAP_EN[2]), .TAP_EN_M(TAP_EN[1]), .TAP_EN_L(TAP_EN[0]),
                      .FRC_EN_H(FRC_EN[2]), .FRC_EN_M(FRC_EN[1]), .FRC_EN_L(FRC_EN[0]),
                      .SNS_EN_H(SNS_EN[2]), .SNS_EN_M(SNS_EN[1]), .SNS_EN_L(SNS_EN[0]));

  int checks   = 0;
  int failures = 0;

  // expected state, kept by the bench from the protocol (not from the DUT)
  logic [2:0] exp_tap, exp_frc, exp_sns;

  // the word {R, H, M, L}: R = 0 offset test, R = 1 reference read
  localparam logic [2:0] H = 3'b100, M = 3'b010, L = 3'b001, NONE = 3'b000;
  localparam bit OFS = 1'b0, RD = 1'b1;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL t=%t: %s (TAP_EN=%b FRC_EN=%b SNS_EN=%b, expected TAP_EN=%b FRC_EN=%b SNS_EN=%b)",
               $time, what, TAP_EN, FRC_EN, SNS_EN, exp_tap, exp_frc, exp_sns);
    end
  endtask

  task automatic check_state(input string what);
    check(TAP_EN === exp_tap && FRC_EN === exp_frc && SNS_EN === exp_sns, what);
  endtask

  function automatic bit onehot(input logic [2:0] v);
    return v == 3'b100 || v == 3'b010 || v == 3'b001;
  endfunction

  // ---- the rules on the outputs alone, at every output change and every TCK edge ----
  // The only states allowed: no force or sense path on (any taps); the offset test (one buffer's force
  // and sense on, its tap open, the others closed); the reference read (one sense on, no force, every
  // tap closed).
  task automatic check_bbm(input string where);
    // reduction XOR is X if any bit is X or Z ($isunknown misbehaves here in Icarus 13)
    check((^{TAP_EN, FRC_EN, SNS_EN}) !== 1'bx, {where, ": outputs known"});
    check((FRC_EN & TAP_EN) == 3'b000, {where, ": no FRC_EN high while its tap is closed"});
    check(!(FRC_EN | SNS_EN) || onehot(FRC_EN | SNS_EN), {where, ": at most one buffer's paths on"});
    check(!(TAP_EN == 3'b111 && FRC_EN != 3'b000), {where, ": no force path in the reference read"});
    check((FRC_EN == 3'b000 && SNS_EN == 3'b000)
          || (onehot(SNS_EN) && FRC_EN == SNS_EN && TAP_EN == ~SNS_EN)
          || (onehot(SNS_EN) && FRC_EN == 3'b000 && TAP_EN == 3'b111),
          {where, ": an allowed state (paths off, offset test or reference read)"});
  endtask

  logic [2:0] tap_before, frc_before, sns_before;
  // sampled a moment after the change, once every flop of the edge has updated
  always @(TAP_EN or FRC_EN or SNS_EN) begin
    #0.01;
    check_bbm("output change");
  end
  always @(posedge TCK) begin
    tap_before = TAP_EN;
    frc_before = FRC_EN;
    sns_before = SNS_EN;
    #1;
    check_bbm("TCK edge");
    check(!(TAP_EN !== tap_before && {FRC_EN, SNS_EN} !== {frc_before, sns_before}),
          "TAP_EN and the force and sense enables do not change on the same edge");
    check(!(frc_before != 3'b000 && FRC_EN != 3'b000 && FRC_EN != frc_before),
          "FRC_EN never moves from one buffer straight to another");
    check(!(sns_before != 3'b000 && SNS_EN != 3'b000 && SNS_EN != sns_before),
          "SNS_EN never moves from one buffer straight to another");
    check(!({frc_before, sns_before} != 6'b0 && {FRC_EN, SNS_EN} != 6'b0 && {FRC_EN, SNS_EN} != {frc_before, sns_before}),
          "the paths never move from one use to another without all of them off between");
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

  // the protocol's decode: fewer than four bits, or not exactly one of H, M, L: none
  function automatic logic [3:0] decode(input logic [7:0] bits, input int n);
    if (n < 4 || !onehot(bits[2:0])) return 4'b0000;
    return bits[3:0];
  endfunction

  // apply edge + three steps, checking the state after each edge
  task automatic apply_and_step(input logic [3:0] w, input string name);
    logic [2:0] sel;
    bit rd;
    sel = w[2:0];
    rd = w[3];
    tick();
    check_state({name, ": apply edge leaves outputs unchanged"});
    tick();
    exp_frc = 3'b000;
    exp_sns = 3'b000;
    check_state({name, ": step 1 all FRC_EN and SNS_EN low"});
    tick();
    exp_tap = rd ? 3'b111 : ~sel;
    check_state({name, ": step 2 taps set"});
    tick();
    exp_frc = rd ? 3'b000 : sel;
    exp_sns = sel;
    check_state({name, ": step 3 the chosen paths on"});
    tick();
    check_state({name, ": idle after the sequence"});
  endtask

  task automatic run_word(input logic [7:0] bits, input int n, input string name);
    shift_bits(bits, n);
    apply_and_step(decode(bits, n), name);
  endtask

  task automatic normal_expected();
    exp_tap = 3'b111;
    exp_frc = 3'b000;
    exp_sns = 3'b000;
  endtask

  task automatic do_reset();
    RST_N = 1'b0;
    #5;
    normal_expected();
    check_state("RST_N low gives normal mode at once (asynchronous)");
    tick();
    check_state("held in normal mode while RST_N low");
    RST_N = 1'b1;
    #5;
    tick();
    tick();
    check_state("no word applied after reset without shifting");
  endtask

  // reset at a point of a sequence: shift a word w, run k edges with TEN low, then reset
  task automatic reset_at(input logic [3:0] w, input int k, input string name);
    shift_bits({4'b0, w}, 4);
    for (int i = 0; i < k; i++) begin
      tick();
      if (i == 1) begin exp_frc = 3'b000; exp_sns = 3'b000; end
      if (i == 2) exp_tap = w[3] ? 3'b111 : ~w[2:0];
      if (i == 3) begin exp_frc = w[3] ? 3'b000 : w[2:0]; exp_sns = w[2:0]; end
      check_state({name, ": step before reset"});
    end
    #10;
    RST_N = 1'b0;
    #5;
    normal_expected();
    check_state({name, ": RST_N gives normal mode at once"});
    #20 RST_N = 1'b1;
    tick();
    tick();
    check_state({name, ": still normal after reset released"});
  endtask

  // ---- around the model: each use of each buffer, normal mode restores the references ----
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

  // the follower's slope of its class-AB table at rest: the chord over +-12.5 mV (A/V)
  function automatic real slope_at_rest(input int k);
    return (model.curve[k * model.NPT + model.NPT / 2 + 1] - model.curve[k * model.NPT + model.NPT / 2 - 1])
           / (2.0 * model.DV_STEP);
  endfunction

  function automatic real tap_of(input int k);
    return (k == 0) ? 0.8 : (k == 1) ? 0.6 : 0.4;
  endfunction

  function automatic real r_sense_of(input int k);
    return (k == 0) ? model.R_SENSE_H : (k == 1) ? model.R_SENSE_M : model.R_SENSE_L;
  endfunction

  // k: 0 H, 1 M, 2 L. The tester forces the tap + 20 mV (so a force path that does not conduct shows,
  // and in the read one that wrongly conducts) and loads ATEST_S with i = V / R_TESTER.
  //
  // Offset test: as the model gives them, the read ATEST_S - ATEST_F departs from the buffer's offset VOS
  // by two terms: the drop i R_SENSE on the sense path (ATEST_S against VRx), and the input error i / g
  // that the follower needs to source i (VRx against ATEST_F + VOS), g being the slope of its class-AB
  // table at rest. Bounds: the drop plus 5 % and 1 uV; the error with g taken as the chord over
  // +-12.5 mV, plus 50 % for the table's bend at rest, and 1 uV.
  task automatic model_offset(input int k, input string name);
    real vos, rs, i, g, err_s, err_b, tol_s, tol_b;
    vos = (k == 0) ? model.VOS_H : (k == 1) ? model.VOS_M : model.VOS_L;
    rs  = r_sense_of(k);
    g = slope_at_rest(k);
    ATEST_F = tap_of(k) + 0.020;       // stepped while no test path is on
    run_word({5'b0, 3'b100 >> k}, 4, {name, ": select"});
    #(T_SETTLE);
    read_refs();
    i = ATEST_F / model.R_TESTER;
    err_s = ATEST_S - vr_now[k];
    tol_s = 1.05 * i * rs + 1.0e-6;
    err_b = vr_now[k] - ATEST_F - vos;
    tol_b = 1.5 * i / g + 1.0e-6;
    $display("# model %s offset test: read %.4f mV, offset %.4f mV; sense drop %.4f mV (bound %.4f), buffer error %.4f mV (bound %.4f)",
             name, (ATEST_S - ATEST_F) * 1e3, vos * 1e3, err_s * 1e3, tol_s * 1e3, err_b * 1e3, tol_b * 1e3);
    check(g > 0.0, $sformatf("%s: the model's class-AB table rises at rest", name));
    check(absr(err_s) <= tol_s, $sformatf("%s offset test: ATEST_S reads the selected buffer's output", name));
    check(absr(err_b) <= tol_b, $sformatf("%s offset test: the selected buffer follows ATEST_F with its offset", name));
    for (int j = 0; j < 3; j++)
      if (j != k)
        check(absr(vr_now[j] - vr_norm[j]) <= 10.0e-6, $sformatf("%s offset test: reference %0d not selected stays", name, j));
  endtask

  // Reference read: the tap stays closed, so the reference stays on its tap; ATEST_S reads it with the
  // sense path's drop i R_SENSE (bound as above), and the reference itself sags by the input error i / g
  // that the follower needs to source the tester's current (bound as above). A force path that wrongly
  // conducted would pull the input 20 mV x R_TAP / (R_TAP + R_FORCE), millivolts: far outside.
  task automatic model_read(input int k, input string name);
    real rs, i, g, err_s, sag, tol_s, tol_d;
    rs  = r_sense_of(k);
    g = slope_at_rest(k);
    ATEST_F = tap_of(k) + 0.020;       // the force source stays on the pad, on a path that must be off
    run_word({4'b0, 1'b1, 3'b100 >> k}, 4, {name, ": select"});
    #(T_SETTLE);
    read_refs();
    i = vr_now[k] / model.R_TESTER;
    err_s = ATEST_S - vr_now[k];
    tol_s = 1.05 * i * rs + 1.0e-6;
    sag = vr_now[k] - vr_norm[k];
    tol_d = 1.5 * i / g + 1.0e-6;
    $display("# model %s reference read: read %.4f mV from the pin (bound %.4f), reference moved %.2f uV (bound %.2f)",
             name, err_s * 1e3, tol_s * 1e3, sag * 1e6, tol_d * 1e6);
    check(absr(err_s) <= tol_s, $sformatf("%s reference read: ATEST_S reads the selected reference", name));
    check(sag <= 0.0 && -sag <= tol_d, $sformatf("%s reference read: the reference sags by the tester's current alone", name));
    for (int j = 0; j < 3; j++)
      if (j != k)
        check(absr(vr_now[j] - vr_norm[j]) <= 10.0e-6, $sformatf("%s reference read: reference %0d not selected stays", name, j));
  endtask

  task automatic model_normal(input string name);
    #(T_SETTLE);
    read_refs();
    // settled within a twentieth of row 4's 0.2 mV
    for (int j = 0; j < 3; j++)
      check(absr(vr_now[j] - vr_norm[j]) <= 10.0e-6,
            $sformatf("%s: reference %0d back to its normal value (%.4f mV off)", name, j, (vr_now[j] - vr_norm[j]) * 1e3));
  endtask

  // power-down: EN low puts every reference at VSS and the supply current at IDD_PD; after EN rises, every
  // reference is within row 3's 0.2 mV of its normal value by T_WAKE (plus 1 us for the followers' own
  // tracking), and not yet at half of it
  task automatic model_power_down();
    EN = 1'b0;
    #(1000.0);
    read_refs();
    check(vr_now[0] == VSS && vr_now[1] == VSS && vr_now[2] == VSS,
          $sformatf("EN low: references at VSS (%.4f %.4f %.4f)", vr_now[0], vr_now[1], vr_now[2]));
    check(model.idd == model.IDD_PD, $sformatf("EN low: supply current %.3g A, the power-down figure", model.idd));
    EN = 1'b1;
    #(model.T_WAKE * 0.5e9);
    read_refs();
    check(absr(vr_now[0] - vr_norm[0]) > 0.2e-3, "EN risen: VRHIGH not settled at half the wake-up time");
    #(model.T_WAKE * 0.5e9 + 1000.0);
    read_refs();
    for (int j = 0; j < 3; j++)
      check(absr(vr_now[j] - vr_norm[j]) <= 0.2e-3,
            $sformatf("EN risen: reference %0d within 0.2 mV by the wake-up time (%.4f mV off)", j, (vr_now[j] - vr_norm[j]) * 1e3));
    model_normal("after wake-up");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    TCK = 1'b0; TEN = 1'b0; TDI = 1'b0; RST_N = 1'b1;
    normal_expected();
    #10;
    do_reset();

    // each buffer in each use, from normal mode, then leave
    run_word(8'b0100, 4, "offset H");
    run_word(8'b0000, 4, "leave from offset H");
    run_word(8'b1100, 4, "read H");
    run_word(8'b0000, 4, "leave from read H");
    run_word(8'b0010, 4, "offset M");
    run_word(8'b0000, 4, "leave from offset M");
    run_word(8'b1010, 4, "read M");
    run_word(8'b0000, 4, "leave from read M");
    run_word(8'b0001, 4, "offset L");
    run_word(8'b0000, 4, "leave from offset L");
    run_word(8'b1001, 4, "read L");
    run_word(8'b0000, 4, "leave from read L");

    // malformed words from normal mode select none, in either use
    run_word(8'b0110, 4, "malformed 0110 from normal");
    run_word(8'b1101, 4, "malformed 1101 from normal");
    run_word(8'b0111, 4, "malformed 0111 from normal");
    run_word(8'b1111, 4, "malformed 1111 from normal");
    run_word(8'b0011, 4, "malformed 0011 from normal");
    run_word(8'b1000, 4, "R alone (1000) from normal");
    run_word(8'b0000, 4, "none 0000 from normal");

    // malformed words in test mode leave it
    run_word(8'b0001, 4, "offset L");
    run_word(8'b0011, 4, "malformed 0011 leaves offset L");
    run_word(8'b1100, 4, "read H");
    run_word(8'b1111, 4, "malformed 1111 leaves read H");
    run_word(8'b1010, 4, "read M");
    run_word(8'b1000, 4, "R alone leaves read M");

    // straight from one buffer or use to another
    run_word(8'b0010, 4, "offset M");
    run_word(8'b0100, 4, "offset M to offset H");
    run_word(8'b1100, 4, "offset H to read H");
    run_word(8'b0100, 4, "read H to offset H");
    run_word(8'b1001, 4, "offset H to read L");
    run_word(8'b1010, 4, "read L to read M");
    run_word(8'b0001, 4, "read M to offset L");
    run_word(8'b0010, 4, "offset L to offset M");
    run_word(8'b0010, 4, "offset M again");
    run_word(8'b1010, 4, "offset M to read M");
    run_word(8'b1010, 4, "read M again");
    run_word(8'b0000, 4, "leave from read M");

    // TEN dropped in the middle of a word: selects none
    run_word(8'b0100, 4, "offset H");
    run_word(8'b010, 3, "cut after 3 bits (010) leaves offset H");
    run_word(8'b1100, 4, "read H");
    run_word(8'b11, 2, "cut after 2 bits (11) leaves read H");
    run_word(8'b1, 1, "cut after 1 bit from normal");
    run_word(8'b100, 3, "a 3-bit word of the old controller (100) from normal");

    // a longer word: the last four bits count
    run_word(8'b10001, 5, "5 bits 1 0001 selects offset L");
    run_word(8'b011010, 6, "6 bits 01 1010 selects read M");
    run_word(8'b10000, 5, "5 bits 1 0000 leaves");

    // RST_N in every state of the sequencer, for each buffer in each use
    for (int u = 0; u < 2; u++)
      for (int i = 0; i < 3; i++) begin
        logic [3:0] w;
        w = {u[0], 3'b100 >> i};
        for (int k = 0; k <= 5; k++) reset_at(w, k, $sformatf("reset %b after %0d TEN-low edges", w, k));
      end
    // RST_N in the middle of shifting
    shift_bits(8'b11, 2);
    TEN = 1'b1; TDI = 1'b0;
    #20 RST_N = 1'b0;
    #5 check_state("reset mid-shift: normal mode");
    #10 RST_N = 1'b1;
    TEN = 1'b0;
    tick(); tick(); tick(); tick();
    check_state("reset mid-shift: partial word discarded");
    // RST_N while leaving each use, after step 1
    for (int u = 0; u < 2; u++) begin
      run_word({4'b0, u[0], 3'b010}, 4, u ? "read M" : "offset M");
      shift_bits(8'b0000, 4);
      tick(); tick();
      exp_frc = 3'b000;
      exp_sns = 3'b000;
      check_state("leaving M: step 1");
      RST_N = 1'b0;
      #5;
      normal_expected();
      check_state("reset while leaving: normal mode");
      #10 RST_N = 1'b1;
      tick(); tick();
    end

    // the controller still works after all of it
    run_word(8'b1001, 4, "read L at the end");
    run_word(8'b0000, 4, "leave at the end");

    // around the model: normal values first, then each buffer in each use and normal mode restored
    #(T_SETTLE);
    read_refs();
    for (int j = 0; j < 3; j++) vr_norm[j] = vr_now[j];
    check(absr(vr_norm[0] - 0.8) < 5e-3 && absr(vr_norm[1] - 0.6) < 5e-3 && absr(vr_norm[2] - 0.4) < 5e-3,
          $sformatf("model: references in normal mode near 0.8, 0.6, 0.4 V (%.4f %.4f %.4f)", vr_norm[0], vr_norm[1], vr_norm[2]));
    model_offset(0, "H");
    model_read(0, "H");
    run_word(8'b0000, 4, "model leave H");
    model_normal("model after H");
    model_read(1, "M");
    model_offset(1, "M");
    model_read(2, "M to L");
    model_offset(2, "L");
    run_word(8'b0000, 4, "model leave L");
    model_normal("model after L");
    model_offset(0, "H again");
    RST_N = 1'b0;
    #20 RST_N = 1'b1;
    normal_expected();
    model_normal("model after RST_N in the offset test");
    model_read(2, "L again");
    RST_N = 1'b0;
    #20 RST_N = 1'b1;
    normal_expected();
    model_normal("model after RST_N in the reference read");
    model_power_down();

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
