// ketref_ctrl: test-mode controller, 3-bit select word on TEN/TCK/TDI, break-before-make steps
`timescale 1ns / 1ps  // d_cosim (Icarus) needs one; synthesis ignores it

module ketref_ctrl (
    input  logic       RST_N,
    input  logic       TEN,
    input  logic       TCK,
    input  logic       TDI,
    output logic [2:0] TAP_EN,
    output logic [2:0] TST_EN
);

  logic [2:0] shreg;   // shifted word
  logic [1:0] nbits;   // bits shifted in this word, saturating at 3
  logic       ten_q;   // TEN at the previous TCK edge: finds the first edge with TEN low
  logic [2:0] sel;     // applied selection: one-hot or 000
  logic [1:0] step;    // 0 idle, 1..3 next break-before-make step

  // outputs come straight from flops: no decode glitch reaches the switch drivers

  logic word_ok;
  assign word_ok = (nbits == 2'd3) && (shreg == 3'b100 || shreg == 3'b010 || shreg == 3'b001);

  // RST_N low (asynchronous, the chip's power-on reset): normal mode, every tap closed, no test path
  always_ff @(posedge TCK or negedge RST_N) begin
    if (!RST_N) begin
      shreg  <= 3'b000;
      nbits  <= 2'd0;
      ten_q  <= 1'b0;
      sel    <= 3'b000;
      step   <= 2'd0;
      TAP_EN <= 3'b111;
      TST_EN <= 3'b000;
    end else begin
      ten_q <= TEN;
      if (TEN) begin
        // shifting; a new word starts on the first edge with TEN high
        shreg <= {shreg[1:0], TDI};
        nbits <= ten_q ? ((nbits == 2'd3) ? 2'd3 : nbits + 2'd1) : 2'd1;
      end else if (ten_q) begin
        // first edge with TEN low: apply the word (one bit set, else none), outputs unchanged
        sel   <= word_ok ? shreg : 3'b000;
        step  <= 2'd1;
      end else begin
        case (step)
          2'd1: begin                // every test path open
            TST_EN <= 3'b000;
            step   <= 2'd2;
          end
          2'd2: begin                // taps set: the chosen one open, all closed for none
            TAP_EN <= ~sel;
            step   <= 2'd3;
          end
          2'd3: begin                // the chosen test paths on (none for none)
            TST_EN <= sel;
            step   <= 2'd0;
          end
          default: ;
        endcase
      end
    end
  end

endmodule
