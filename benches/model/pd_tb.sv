// ketref model bench: ketref_model's power-down and wake-up, EN low from the start and rising at T_EN (as
// benches/pd.sp's first wake), written as pd.wav in wrdata's form for the one measurement of both.
`timescale 1ns / 1ps

module pd_tb #(
  parameter real VDD_V = 1.2,       // the corner's supply (V)
  parameter real T_EN = 2.0e-6,     // EN rises (s)
  parameter real T_STOP = 10.0e-6,  // the run's end (s): the wake window must hold the model's settling
  parameter OUT = "pd.wav"
);
  localparam real DT = 0.1e-9;      // the model's step
  localparam int EVERY = 10;        // a row every EVERY steps (1 ns)

  real vdd, vss, vbg, ibias, vrhigh, vrmid, vrlow, atest_f, atest_s, t;
  logic en;
  integer fd;

  ketref_model #(
`include "model_params.svh"
  ) dut (.VDD(vdd), .VSS(vss), .VBG(vbg), .IBIAS(ibias), .VRHIGH(vrhigh), .VRMID(vrmid), .VRLOW(vrlow),
         .ATEST_F(atest_f), .ATEST_S(atest_s), .EN(en), .TAP_EN_H(1'b1), .TAP_EN_M(1'b1), .TAP_EN_L(1'b1),
         .FRC_EN_H(1'b0), .FRC_EN_M(1'b0), .FRC_EN_L(1'b0), .SNS_EN_H(1'b0), .SNS_EN_M(1'b0), .SNS_EN_L(1'b0));

  initial begin
    vdd = VDD_V;  vss = 0.0;  vbg = 0.4;  ibias = 5.0e-6;  atest_f = 0.0;  en = 1'b0;
    fd = $fopen(OUT, "w");
    $fwrite(fd, "time vrhigh vrmid vrlow en idd\n");
    // half a step after the model's, as the kick bench
    #(DT * 1.5e9);
    for (int n = 1; n * DT <= T_STOP; n = n + 1) begin
      t = (n + 0.5) * DT;
      en = (t >= T_EN);
      if (n % EVERY == 0)
        $fwrite(fd, "%.7e %.9e %.9e %.9e %.3f %.6e\n", t, vrhigh, vrmid, vrlow, en ? VDD_V : 0.0, dut.idd);
      #(DT * 1e9);
    end
    $fclose(fd);
    $finish;
  end
endmodule
