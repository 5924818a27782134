// ketref_ctrl -- test-mode controller of ketref.
//
// RST_N low (asynchronous, the chip's power-on reset) puts the references in normal mode:
// TAP_EN = 3'b111 (ladder taps closed), TST_EN = 3'b000 (force/sense T-switches open).
//
// With TEN high, TDI shifts into a 3-bit word on TCK rising edges, MSB first {H, M, L}. If more than
// three bits are shifted, the last three count. The first TCK rising edge with TEN low applies the
// word: exactly one bit set selects that buffer; anything else (no bit, two or more bits, or fewer
// than three bits shifted) selects none. The next TCK edges with TEN low step the outputs
// break-before-make, one step an edge:
//   step 1: TST_EN = 000                      (every test path open)
//   step 2: TAP_EN = 111 with the chosen tap open (its bit 0); 111 for none
//   step 3: TST_EN = the chosen one-hot bit   (000 for none)
// So entering test mode takes three edges after the apply edge and leaving takes two (step 3 then
// changes nothing). Every intermediate state is safe, so a sequence cut short by TEN rising or by
// RST_N leaves no path conducting against another. Bit 2 = H, 1 = M, 0 = L.
//
// Outputs come straight from flops: no decode glitches reach the switch drivers.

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

  logic word_ok;
  assign word_ok = (nbits == 2'd3) && (shreg == 3'b100 || shreg == 3'b010 || shreg == 3'b001);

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
        // first edge with TEN low: apply the word, outputs unchanged
        sel   <= word_ok ? shreg : 3'b000;
        step  <= 2'd1;
      end else begin
        case (step)
          2'd1: begin
            TST_EN <= 3'b000;
            step   <= 2'd2;
          end
          2'd2: begin
            TAP_EN <= ~sel;
            step   <= 2'd3;
          end
          2'd3: begin
            TST_EN <= sel;
            step   <= 2'd0;
          end
          default: ;
        endcase
      end
    end
  end

endmodule
