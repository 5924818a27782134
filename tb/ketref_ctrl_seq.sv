// ketref_ctrl_seq -- drives the controller RTL through the atest sequence and prints its outputs.
//
// RST_N low for 100 ns, then high. TCK period 100 ns (low 50 ns, then high 50 ns; TEN and TDI change
// while TCK is low). For each selection in [H, M, L, none]: shift its word (3 cycles with TEN high,
// MSB first {H, M, L}), then 4 cycles with TEN low (apply edge + three break-before-make steps), then
// TCK held low for 8 us: the hold window in which the analog atest bench measures.
//
// Output, read by tools/ctrl_pwl.py:
//   CTRL <t_ns> <TAP_EN> <TST_EN>    every change of the controller's outputs (binary, bit 2 = H)
//   HOLD <name> <t_start_ns> <t_end_ns>
//   DONE
`timescale 1ns / 1ps

module ketref_ctrl_seq;

  localparam realtime TCK_PERIOD = 100.0;
  localparam realtime T_HOLD     = 8000.0;

  logic       RST_N, TEN, TCK, TDI;
  logic [2:0] TAP_EN, TST_EN;

  ketref_ctrl dut (.RST_N, .TEN, .TCK, .TDI, .TAP_EN, .TST_EN);

  always @(TAP_EN or TST_EN) $display("CTRL %0.3f %b %b", $realtime, TAP_EN, TST_EN);

  task automatic cycle(input logic ten, input logic tdi);
    TEN = ten;
    TDI = tdi;
    #(TCK_PERIOD / 2) TCK = 1'b1;
    #(TCK_PERIOD / 2) TCK = 1'b0;
  endtask

  task automatic select(input logic [2:0] word, input string name);
    realtime t0;
    for (int i = 2; i >= 0; i--) cycle(1'b1, word[i]);
    for (int i = 0; i < 4; i++) cycle(1'b0, 1'b0);
    t0 = $realtime;
    #(T_HOLD);
    $display("HOLD %s %0.3f %0.3f", name, t0, $realtime);
  endtask

  initial begin
    TCK = 1'b0; TEN = 1'b0; TDI = 1'b0;
    RST_N = 1'b1;
    #0.001 RST_N = 1'b0;           // power-on reset from (practically) t = 0
    #(100.0 - 0.001) RST_N = 1'b1;
    select(3'b100, "h");
    select(3'b010, "m");
    select(3'b001, "l");
    select(3'b000, "none");
    $display("DONE");
    $finish(0);
  end

endmodule
