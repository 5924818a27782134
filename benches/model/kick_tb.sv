// ketref model bench: the kick of benches/kick.sp on ketref_model, written as kick.wav in wrdata's form.
`timescale 1ns / 1ps

module kick_tb #(
  parameter real VDD_V = 1.2,       // the corner's supply (V)
  parameter real C_DAC = 4.0e-12,   // the DAC's cap_cmim at the corner (F)
  parameter real R_SW_H = 50.0,     // the DAC switch's resistance at each reference's level (Ohm)
  parameter real R_SW_M = 50.0,
  parameter real R_SW_L = 50.0,
  parameter OUT = "kick.wav"
);
  // the kick bench's timing (s): idle until t0, then 12 slots of tp, each phase off tg before the next
  localparam real T0 = 3.0e-6, TP = 250.0e-9, TG = 2.0e-9, TR = 0.2e-9, TSTOP = 6.01e-6;
  localparam real TPW = TP - TG - TR;
  localparam real DT = 0.1e-9;      // the model's step and the waveform's, as the deck's linearize

  real vdd, vss, vbg, ibias, vrhigh, vrmid, vrlow, atest_f, atest_s;
  real v_dac, ph_h, ph_m, ph_l, t;
  integer fd;

  ketref_model #(
`include "model_params.svh"
  ) dut (.VDD(vdd), .VSS(vss), .VBG(vbg), .IBIAS(ibias), .VRHIGH(vrhigh), .VRMID(vrmid), .VRLOW(vrlow),
         .ATEST_F(atest_f), .ATEST_S(atest_s), .EN(1'b1), .TAP_EN_H(1'b1), .TAP_EN_M(1'b1), .TAP_EN_L(1'b1),
         .FRC_EN_H(1'b0), .FRC_EN_M(1'b0), .FRC_EN_L(1'b0), .SNS_EN_H(1'b0), .SNS_EN_M(1'b0), .SNS_EN_L(1'b0));

  // one PULSE(0 vdd td tr tr tpw 6 tp 2) of the deck: its value at time tt
  function automatic real pulse(input real tt, input real td);
    real u;
    for (int n = 0; n < 2; n = n + 1) begin
      u = tt - td - n * 6 * TP;
      if (u >= 0 && u < TR) return VDD_V * u / TR;
      if (u >= TR && u < TR + TPW) return VDD_V;
      if (u >= TR + TPW && u < 2 * TR + TPW) return VDD_V * (1.0 - (u - TR - TPW) / TR);
    end
    return 0.0;
  endfunction

  // the phases of benches/kick.sp: H in slots 0, 4, 6, 10; M in 1, 3, 7, 9; L before t0 and in 2, 5, 8, 11
  function automatic real pre_l(input real tt);
    if (tt < T0 - TG - TR) return VDD_V;
    if (tt < T0 - TG) return VDD_V * (T0 - TG - tt) / TR;
    return 0.0;
  endfunction

  initial begin
    vdd = VDD_V;  vss = 0.0;  vbg = 0.4;  ibias = 5.0e-6;  atest_f = 0.0;
    v_dac = 0.4;
    fd = $fopen(OUT, "w");
    $fwrite(fd, "time vrhigh vrmid vrlow vota dac ph_h ph_m ph_l i_vdd\n");
    // half a step after the model's (its first step sets it at rest): the DAC shares charge between them
    #(DT * 1.5e9);
    for (int n = 1; n * DT <= TSTOP; n = n + 1) begin
      t = (n + 0.5) * DT;
      ph_h = pulse(t, T0) + pulse(t, T0 + 4 * TP);
      ph_m = pulse(t, T0 + TP) + pulse(t, T0 + 3 * TP);
      ph_l = pre_l(t) + pulse(t, T0 + 2 * TP) + pulse(t, T0 + 5 * TP);
      // a closed switch: its gate past the middle of the swing
      if (ph_h > VDD_V / 2) dut.share(0, C_DAC, v_dac, R_SW_H, DT);
      if (ph_m > VDD_V / 2) dut.share(1, C_DAC, v_dac, R_SW_M, DT);
      if (ph_l > VDD_V / 2) dut.share(2, C_DAC, v_dac, R_SW_L, DT);
      $fwrite(fd, "%.7e %.9e %.9e %.9e %.9e %.9e %.4e %.4e %.4e %.6e\n", t, vrhigh, vrmid, vrlow, dut.vota, v_dac,
              ph_h, ph_m, ph_l, dut.idd);
      #(DT * 1e9);
    end
    $fclose(fd);
    $finish;
  end
endmodule
