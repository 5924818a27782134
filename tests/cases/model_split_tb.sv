// ketref_model case of a split Cdec (DR23): unpowered followers, VRHIGH with 10 pF on OUT and 10 pF behind
// 330 Ohm, a 4 pF DAC at 0.4 V shared onto VRHIGH through 30 Ohm for 0.5 ns, then for 50 ns.
`timescale 1ns / 1ps
module model_split_tb;
  real vdd = 1.2, vss = 0.0, vbg = 0.4, ibias = 0.0, atest_f = 0.0;
  real vrhigh, vrmid, vrlow, atest_s, v_dac, v0, c_dac, v_first;
  ketref_model #(.CDIR_H(10.0e-12), .CDEC_H(10.0e-12), .RDEC_H(330.0))
    dut (.VDD(vdd), .VSS(vss), .VBG(vbg), .IBIAS(ibias), .VRHIGH(vrhigh), .VRMID(vrmid),
         .VRLOW(vrlow), .ATEST_F(atest_f), .ATEST_S(atest_s), .EN(1'b1), .TAP_EN_H(1'b1),
         .TAP_EN_M(1'b1), .TAP_EN_L(1'b1), .FRC_EN_H(1'b0), .FRC_EN_M(1'b0), .FRC_EN_L(1'b0),
         .SNS_EN_H(1'b0), .SNS_EN_M(1'b0), .SNS_EN_L(1'b0));
  initial begin
    c_dac = 4.0e-12;
    v_dac = 0.4;
    // IBIAS = 0: no follower current; VRHIGH rests where the first step put it
    #1.05;
    v0 = dut.v_out[0];
    repeat (5) begin
      dut.share(0, c_dac, v_dac, 30.0, 0.1e-9);
      #0.1;
    end
    v_first = dut.v_out[0];
    repeat (500) begin
      dut.share(0, c_dac, v_dac, 30.0, 0.1e-9);
      #0.1;
    end
    // v0, OUT and the DAC after 0.5 ns, then OUT, Cdec's node and the DAC at the end
    $display("split %.9f %.9f %.9f %.9f %.9f %.9f", v0, v_first, v_dac, dut.v_out[0], dut.v_c[0], v_dac);
    $finish;
  end
endmodule
