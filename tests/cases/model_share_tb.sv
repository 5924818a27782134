// ketref_model charge-sharing case: unpowered followers, a 4 pF DAC at 0.4 V shared onto VRHIGH for 20 ns.
`timescale 1ns / 1ps
module model_share_tb;
  real vdd = 1.2, vss = 0.0, vbg = 0.4, ibias = 0.0, atest_f = 0.0;
  real vrhigh, vrmid, vrlow, atest_s, v_dac, v0, c_dac;
  ketref_model dut (.VDD(vdd), .VSS(vss), .VBG(vbg), .IBIAS(ibias), .VRHIGH(vrhigh), .VRMID(vrmid),
                    .VRLOW(vrlow), .ATEST_F(atest_f), .ATEST_S(atest_s), .EN(1'b1), .TAP_EN_H(1'b1),
                    .TAP_EN_M(1'b1), .TAP_EN_L(1'b1), .FRC_EN_H(1'b0), .FRC_EN_M(1'b0), .FRC_EN_L(1'b0),
                    .SNS_EN_H(1'b0), .SNS_EN_M(1'b0), .SNS_EN_L(1'b0));
  initial begin
    c_dac = 4.0e-12;
    v_dac = 0.4;
    // IBIAS = 0: no follower current; VRHIGH rests where the first step put it
    #1.05;
    v0 = dut.v_c[0];
    repeat (200) begin
      dut.share(0, c_dac, v_dac, 30.0, 0.1e-9);
      #0.1;
    end
    $display("share %.9f %.9f %.9f", dut.v_c[0], v_dac, (dut.cdec[0] * v0 + c_dac * 0.4) / (dut.cdec[0] + c_dac));
    $finish;
  end
endmodule
