// ketref_ctrl: test-mode controller, 4-bit word {R, H, M, L} on TEN/TCK/TDI, break-before-make steps
`timescale 1ns / 1ps  // d_cosim (Icarus) needs one; synthesis ignores it

// R = 0: offset test of the selected buffer (its tap open, its force and sense paths on);
// R = 1: reference read (every tap closed, no force path, the selected sense path on).
// Bit 2 of each bus is H, bit 1 M, bit 0 L.
module ketref_ctrl (
    input  logic       RST_N,
    input  logic       TEN,
    input  logic       TCK,
    input  logic       TDI,
    output logic [2:0] TAP_EN,
    output logic [2:0] FRC_EN,
    output logic [2:0] SNS_EN
);

  logic [3:0] shreg;   // shifted word {R, H, M, L}
  logic [2:0] nbits;   // bits shifted in this word, saturating at 4
  logic       ten_q;   // TEN at the previous TCK edge: finds the first edge with TEN low
  logic [2:0] sel;     // applied selection: one-hot or 000
  logic       rd;      // applied use: 1 reference read, 0 offset test (0 for none)
  logic [1:0] step;    // 0 idle, 1..3 next break-before-make step

  // outputs come straight from flops: no decode glitch reaches the switch drivers

  logic word_ok;
  assign word_ok = (nbits == 3'd4) && (shreg[2:0] == 3'b100 || shreg[2:0] == 3'b010 || shreg[2:0] == 3'b001);

  // RST_N low (asynchronous, the chip's power-on reset): normal mode, every tap closed, no test path
  always_ff @(posedge TCK or negedge RST_N) begin
    if (!RST_N) begin
      shreg  <= 4'b0000;
      nbits  <= 3'd0;
      ten_q  <= 1'b0;
      sel    <= 3'b000;
      rd     <= 1'b0;
      step   <= 2'd0;
      TAP_EN <= 3'b111;
      FRC_EN <= 3'b000;
      SNS_EN <= 3'b000;
    end else begin
      ten_q <= TEN;
      if (TEN) begin
        // shifting; a new word starts on the first edge with TEN high
        shreg <= {shreg[2:0], TDI};
        nbits <= ten_q ? ((nbits == 3'd4) ? 3'd4 : nbits + 3'd1) : 3'd1;
      end else if (ten_q) begin
        // first edge with TEN low: apply the word (one of H, M, L set, else none), outputs unchanged
        sel  <= word_ok ? shreg[2:0] : 3'b000;
        rd   <= word_ok & shreg[3];
        step <= 2'd1;
      end else begin
        case (step)
          2'd1: begin                // every force and sense path open
            FRC_EN <= 3'b000;
            SNS_EN <= 3'b000;
            step   <= 2'd2;
          end
          2'd2: begin                // taps set: the chosen one open in the offset test, all closed otherwise
            TAP_EN <= rd ? 3'b111 : ~sel;
            step   <= 2'd3;
          end
          2'd3: begin                // the chosen paths on: force only in the offset test (none for none)
            FRC_EN <= rd ? 3'b000 : sel;
            SNS_EN <= sel;
            step   <= 2'd0;
          end
          default: ;
        endcase
      end
    end
  end

endmodule
