// ketref_ctrl_reset_tb: no unknown output after RST_N, with RST_N asserted and released at every step
`timescale 1ns / 1ps

module ketref_ctrl_reset_tb;

  logic       RST_N, TEN, TCK, TDI;
  logic [2:0] TAP_EN, FRC_EN, SNS_EN;

  ketref_ctrl dut (.RST_N, .TEN, .TCK, .TDI, .TAP_EN, .FRC_EN, .SNS_EN);

  int checks   = 0;
  int failures = 0;
  bit armed    = 0;   // set by the first RST_N low: from then on no output may be X or Z

  // static: Icarus 13's $isunknown misbehaves in automatic tasks; (^v) === 1'bx catches X and Z
  function bit unknown(input logic [8:0] v);
    return (^v) === 1'bx;
  endfunction

  task check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL t=%t: %s (TAP_EN=%b FRC_EN=%b SNS_EN=%b)", $time, what, TAP_EN, FRC_EN, SNS_EN);
    end
  endtask

  // every output change, and a 1 ns grid besides, so a glitch to X between events shows too
  always @(TAP_EN or FRC_EN or SNS_EN) if (armed) #0 check(!unknown({TAP_EN, FRC_EN, SNS_EN}), "output known (on change)");
  initial forever #1 if (armed) check(!unknown({TAP_EN, FRC_EN, SNS_EN}), "output known (1 ns grid)");

  // normal mode: every tap closed, no force or sense path
  function bit normal();
    return TAP_EN === 3'b111 && FRC_EN === 3'b000 && SNS_EN === 3'b000;
  endfunction
  always @(negedge RST_N) armed = 1;

  task tick();
    #50 TCK = 1'b1;
    #50 TCK = 1'b0;
  endtask

  task shift_word(input logic [3:0] w);   // {R, H, M, L}, MSB first
    for (int i = 3; i >= 0; i--) begin
      TEN = 1'b1;
      TDI = w[i];
      tick();
    end
    TEN = 1'b0;
    TDI = 1'b0;
  endtask

  // RST_N low `at` from now (TCK low), released `len` later; normal mode at once and after the release
  task pulse_reset(input realtime at, input realtime len, input string where);
    #(at) RST_N = 1'b0;
    #0.1;
    check(normal(), {where, ": normal mode at once"});
    #(len) RST_N = 1'b1;
    #0.1;
    check(normal(), {where, ": normal mode after release"});
  endtask

  // a word w {R, H, M, L}, then k edges with TEN low (edge 1 is the apply edge) and RST_N low either
  // together with the rising edge k (with_edge) or 10 ns after it; then the controller must work again
  task reset_at_edge(input logic [3:0] w, input int k, input bit with_edge, input string name);
    shift_word(w);
    for (int i = 1; i < k; i++) tick();
    #50 TCK = 1'b1;
    if (!with_edge) #10;
    RST_N = 1'b0;
    #0.1 check(normal(), {name, ": normal mode at once"});
    #(with_edge ? 49.9 : 39.9) TCK = 1'b0;
    #30 RST_N = 1'b1;
    #0.1 check(normal(), {name, ": normal mode after release"});
    shift_word(w);
    repeat (5) tick();
    check(TAP_EN === (w[3] ? 3'b111 : ~w[2:0]) && FRC_EN === (w[3] ? 3'b000 : w[2:0]) && SNS_EN === w[2:0],
          {name, ": selects again after the reset"});
    shift_word(4'b0000);
    repeat (5) tick();
    check(normal(), {name, ": leaves again after the reset"});
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 12);
    TCK = 1'b0; TEN = 1'b0; TDI = 1'b0; RST_N = 1'b1;
    // before any reset the flops are X: shows that the detector sees X (a blind one would pass anything)
    #10 check(unknown({TAP_EN, FRC_EN, SNS_EN}), "outputs X before the first RST_N (detector works)");
    // TCK runs before the power-on reset: still X, still not armed
    tick();
    pulse_reset(10.0, 40.0, "power-on reset");

    // each buffer in each use: s = 0..2 the offset test of H, M, L, s = 3..5 their reference read
    for (int s = 0; s < 6; s++) begin
      logic [3:0] w;
      w = {s >= 3, 3'b100 >> (s % 3)};
      // mid-shift: after one, two and three bits, RST_N with TEN high and TCK low
      for (int b = 1; b <= 3; b++) begin
        for (int i = 3; i > 3 - b; i--) begin TEN = 1'b1; TDI = w[i]; tick(); end
        pulse_reset(20.0, 20.0, $sformatf("%b mid-shift after %0d bits", w, b));
        TEN = 1'b0; TDI = 1'b0;
        repeat (4) tick();
        check(normal(), $sformatf("%b mid-shift after %0d bits: partial word dropped", w, b));
      end
      // the apply edge and each break-before-make step, RST_N together with the edge and 10 ns after it
      for (int k = 1; k <= 4; k++) begin
        reset_at_edge(w, k, 1'b1, $sformatf("%b RST_N with edge %0d", w, k));
        reset_at_edge(w, k, 1'b0, $sformatf("%b RST_N 10 ns after edge %0d", w, k));
      end
      // idle in test mode, long after the sequence
      reset_at_edge(w, 9, 1'b0, $sformatf("%b idle in test mode", w));
      // RST_N released together with a rising TCK edge while TEN is high (a race the tester may make)
      shift_word(w);
      TEN = 1'b1; TDI = 1'b1;
      RST_N = 1'b0;
      #50 RST_N = 1'b1; TCK = 1'b1;
      #50 TCK = 1'b0;
      TEN = 1'b0; TDI = 1'b0;
      repeat (5) tick();
      check(!unknown({TAP_EN, FRC_EN, SNS_EN}), $sformatf("%b RST_N released with an edge", w));
    end

    $display("result: %0d checks, %0d failed", checks, failures);
    $finish(0);
  end

  initial begin
    #1ms;
    $display("TIMEOUT: the reset test did not finish");
    $fatal(1);
  end

endmodule
