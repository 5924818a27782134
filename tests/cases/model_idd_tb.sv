// ketref_model supply-current case: powered at 5 uA and at 2.5 uA into IBIAS (defaults), then EN low.
`timescale 1ns / 1ps
module model_idd_tb;
  real vdd = 1.2, vss = 0.0, vbg = 0.4, ibias = 5.0e-6, atest_f = 0.0;
  real vrhigh, vrmid, vrlow, atest_s;
  logic en = 1'b1;
  ketref_model dut (.VDD(vdd), .VSS(vss), .VBG(vbg), .IBIAS(ibias), .VRHIGH(vrhigh), .VRMID(vrmid),
                    .VRLOW(vrlow), .ATEST_F(atest_f), .ATEST_S(atest_s), .EN(en), .TAP_EN_H(1'b1),
                    .TAP_EN_M(1'b1), .TAP_EN_L(1'b1), .FRC_EN_H(1'b0), .FRC_EN_M(1'b0), .FRC_EN_L(1'b0),
                    .SNS_EN_H(1'b0), .SNS_EN_M(1'b0), .SNS_EN_L(1'b0));
  // each block's quiescent current: bias, OTA, the three followers, the test mux
  task show(input string what);
    $display("%s %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", what, dut.idd, ibias, dut.vota, dut.RU,
             dut.IQ_BIAS, dut.IQ_OTA, dut.IQ_H, dut.IQ_M, dut.IQ_L, dut.IQ_TMUX);
  endtask
  initial begin
    #1.05 show("on");
    ibias = 2.5e-6;
    #1.0 show("half");
    en = 1'b0;
    #1.0 show("off");
    $display("idd_pd %.9e", dut.IDD_PD);
    $finish;
  end
endmodule
