// ketref real-number model: OTA and ladder, three class-AB followers on their Cdec, the test mux, power-down
// (Icarus 13, -g2012).
`timescale 1ns / 1ps

module ketref_model #(
  // explicit time step (s): PA DT and PB DT stay below 0.1 with the block benches' values
  parameter real DT        = 0.1e-9,
  // OTA in its ladder loop: VOTA = A0 (VBG + VOS_OTA - BETA VOTA)
  parameter real A0_OTA    = 4.5673e+03,      // its open-loop gain (V/V)
  parameter real VOS_OTA   = 1.1071e-04, // V, its input offset (the bench's MID - VBG less the finite-gain part)
  // VOTA's impedance to a current from VRHIGH's buffer input (the OTA's loop, the ladder's Cu chain):
  // Z = (B0 + B1 u + B2 u^2 + B3 u^3) / (A0 + A1 u + A2 u^2 + A3 u^3 + u^4) Ohm, u = s Z_T; a
  // resonance near 14 MHz at typ, which the buffer's kick-back rings (defaults: fit at typ)
  parameter real Z_T       = 1.0000e-08,   // s
  parameter real Z_B0      = 5.7673e-02,
  parameter real Z_B1      = 1.7529e+01,
  parameter real Z_B2      = 3.5593e+02,
  parameter real Z_B3      = 9.1434e+02,
  parameter real Z_A0      = 3.0995e-03,
  parameter real Z_A1      = 6.6823e-02,
  parameter real Z_A2      = 9.1853e-01,
  parameter real Z_A3      = 4.6444e-01,
  // ladder: four units Ra (VOTA-T06), Rb (T06-MID), Rc (MID-T02), Rd (T02-BOT) and their ratios
  parameter real RU        = 1.2506e+04,   // Ohm, mean unit (sets the tap's source resistance and its current)
  parameter real BETA      = 5.0000e-01,       // MID / VOTA = (Rc + Rd) / (Ra + Rb + Rc + Rd)
  parameter real K06       = 7.5000e-01,      // T06 / VOTA = (Rb + Rc + Rd) / (Ra + Rb + Rc + Rd)
  // followers: the current the input error e asks for, I(e), reaches OUT through two poles, both from the
  // buffer's transconductance with OUT held at each point of the curve (the model bench's tables,
  // CURVE_FILE below): the first, PA, at the input error (the pair's load); the last, PB, at the current
  // it carries (the output mirror's node, whose gm follows its own current). Ahead of the poles, a fast
  // path adds X(e) - lowpass(X(e)): the excess of the transconductance above its DC value, gx(e), that
  // the same sweep shows rising with frequency at large error, through its high-pass PX(e)
  // (Gm(e, s) = (dI/de + gx s/PX / (1 + s/PX)) / ((1 + s/PA)(1 + s/PB)), X = integral of gx from rest)
  // each follower's offset, V(OUT) - V(IN) at rest (finite gain included)
  // (the defaults here and the tables below: the model bench at typ, tt, 1.2 V, 27 C, written by
  // tools/model_defaults.py from the run named at the tables; every follower figure is taken with its IB
  // at the current ketref_bias gives it from 5 uA into IBIAS, not the block benches' ideal 5 uA)
  parameter real VOS_H     = -3.0789e-05, // V
  parameter real VOS_M     = -1.4225e-04,
  parameter real VOS_L     = 1.0894e-04,
  // quiescent currents at 5 uA into IBIAS (A), each block bench's own supply current (the followers' and the
  // mux's at their bias from ketref_bias, as above): IQ_BIAS less what its ports source into the followers'
  // and the mux's bias diodes, which their own currents hold; IQ_TMUX the test mux in normal mode, IBT into
  // its follower bias diode, the off middle nodes' followers and the load swap's sinks on the references
  parameter real IQ_H      = 6.8062e-05,
  parameter real IQ_M      = 6.3542e-05,
  parameter real IQ_L      = 5.5789e-05,
  parameter real IQ_OTA    = 2.9690e-05,
  parameter real IQ_BIAS   = 5.0381e-06,
  parameter real IQ_TMUX   = 1.3109e-05,
  parameter real IBIAS_NOM = 5.0e-6,    // the mirrors scale every block current with IBIAS
  // capacitances on each reference (F): Cdec (cap_cmim 57.7 um square x 4), and the resistor in series
  // with it (Ohm; VRHIGH's rppd, none on the others): the DAC lands on OUT, Cdec is behind it
  parameter real CDEC_H    = 2.0013e-11,
  parameter real CDEC_M    = 2.0013e-11,
  parameter real CDEC_L    = 2.0013e-11,
  parameter real RDEC_H    = 3.2525e+02,
  parameter real RDEC_M    = 0.0000e+00,
  parameter real RDEC_L    = 0.0000e+00,
  // capacitance tied directly to OUT beside Cdec's series resistor (F; a split Cdec, DR23): the DAC's
  // first share lands on it. Zero: Cdec alone, as on VRMID and VRLOW
  parameter real CDIR_H    = 0.0,
  parameter real CDIR_M    = 0.0,
  parameter real CDIR_L    = 0.0,
  // each buffer's input node (F): its capacitance (INP's own, the mux's, the wiring) and the input pair's
  // coupling of OUT (its INN) onto it, which the tap switch then drains: the kick-back
  parameter real C_IN_H    = 3.2840e-13,
  parameter real C_IN_M    = 3.7037e-13,
  parameter real C_IN_L    = 2.3610e-13,
  parameter real C_CPL_H   = 9.8825e-14,
  parameter real C_CPL_M   = 1.6950e-13,
  parameter real C_CPL_L   = 1.1615e-13,
  // test mux (Ohm): tap switch, force path (pad rppd + T-switch), sense path (T-switch + pad rppd)
  parameter real R_TAP_H   = 2.2020e+03,
  parameter real R_TAP_M   = 1.5290e+03,
  parameter real R_TAP_L   = 5.4560e+03,
  parameter real R_FORCE_H = 1.1990e+04,
  parameter real R_FORCE_M = 8.6984e+03,
  parameter real R_FORCE_L = 5.9355e+03,
  parameter real R_SENSE_H = 8.2230e+02,
  parameter real R_SENSE_M = 6.5870e+02,
  parameter real R_SENSE_L = 5.4710e+02,
  // the tester's load on ATEST_S (specification, row 4)
  parameter real R_TESTER  = 10.0e6,
  parameter real C_TESTER  = 100.0e-12,
  // below these the bias and the followers are off
  parameter real VDD_MIN   = 0.9,
  parameter real IBIAS_MIN = 1.0e-6,
  // power-down (EN low): ketref's own supply current (A), and the wake-up time (s) from EN rising until
  // every reference is within 0.2 mV (row 3's band) of its settled value: the power-down bench's
  // (benches/pd.sp) idd_off_ua and wake_us at the corner, the worst of its two O1 starts and two wakes.
  // The wake is VOTA's exponential approach (below), without the transistors' overshoot
  parameter real IDD_PD    = 1.5319e-07,
  parameter real T_WAKE    = 5.8320e-06,
  // the tables, one row a point of the 12.5 mV grid from -100 to +100 mV: e (V); I(e) of H, M, L (A,
  // sourced out of OUT positive, OUT held, from the buffer block benches); PA(e) of H, M, L; PB(e) of H,
  // M, L (rad/s); X(e) of H, M, L (A); PX(e) of H, M, L (rad/s); "" keeps the typ tables below
  parameter CURVE_FILE     = ""
) (
  input  real  VDD, VSS, VBG,   // volts
  input  real  IBIAS,           // amperes into the pin (5 uA nominal)
  output real  VRHIGH, VRMID, VRLOW,
  input  real  ATEST_F,         // the voltage the tester forces
  output real  ATEST_S,         // the voltage the tester reads, into its own load
  input  logic EN,              // high = on; low = power-down: VOTA and the references at VSS
  input  logic TAP_EN_H, TAP_EN_M, TAP_EN_L,   // tap switches (high = closed)
  input  logic FRC_EN_H, FRC_EN_M, FRC_EN_L,   // force paths ATEST_F -> INx
  input  logic SNS_EN_H, SNS_EN_M, SNS_EN_L);  // sense paths OUTx -> ATEST_S

  localparam int NPT = 17;            // -100 mV to +100 mV in 12.5 mV steps
  localparam real DV_STEP = 12.5e-3;  // V

  // the tables, follower k's value at e = -100 mV + j 12.5 mV at [k NPT + j]: I(e) (A), PA(e), PB(e) (rad/s),
  // X(e) (A), PX(e) (rad/s)
  real curve [0:3*NPT-1], pole_a [0:3*NPT-1], pole_b [0:3*NPT-1], curve_x [0:3*NPT-1], pole_x [0:3*NPT-1];
  // buffer state, index 0 H, 1 M, 2 L: input node, the fast path's low-pass, the current behind each
  // mirror pole, Cdec, output
  real v_in [0:2], i_x [0:2], i_a [0:2], i_b [0:2], v_c [0:2], v_out [0:2];
  real i_net [0:2];                    // the follower's current into OUT less the sense path's (A)
  bit shared [0:2];                    // the DAC's share has stepped OUT's network since the last step
  real v_s;                            // ATEST_S, on the tester's R || C
  real vota, v_tap [0:2];              // OTA output and the three ladder taps
  real zx [0:3], dv_vota;              // VOTA's impedance: its states and VOTA's move from rest (V)
  real v_none;   // split()'s DAC node when no DAC is on OUT
  real vos [0:2], cdec [0:2], rdec [0:2], cdir [0:2], c_in [0:2], c_cpl [0:2], v_out_last [0:2];
  real r_tap [0:2], r_src [0:2], r_force [0:2], r_sense [0:2];
  real i_out [0:2];                    // each follower's output current (A)
  real idd;                            // supply current (A), for reading
  real t_en;                           // time since EN rose (s); 0 while EN is low
  real wake;                           // VOTA's share of its settled value after EN rose, 0 to 1
  logic powered, known, pd;
  logic [2:0] tap_en, frc_en, sns_en;
  bit started = 0;
  real nan;                            // what an unknown switch control makes of the outputs

  // follower k's entry of table which (0 I, 1 PA, 2 PB, 3 X, 4 PX) at input error e, linear between grid
  // points, held beyond +-100 mV
  function automatic real lookup(input int which, input int k, input real e);
    real u, lo, hi;
    int j;
    u = (e + 100.0e-3) / DV_STEP;
    if (u < 0.0) u = 0.0;
    if (u > NPT - 1) u = NPT - 1;
    j = $rtoi(u);
    if (j > NPT - 2) j = NPT - 2;
    case (which)
      0: begin lo = curve[k*NPT + j];  hi = curve[k*NPT + j+1]; end
      1: begin lo = pole_a[k*NPT + j];  hi = pole_a[k*NPT + j+1]; end
      2: begin lo = pole_b[k*NPT + j];  hi = pole_b[k*NPT + j+1]; end
      3: begin lo = curve_x[k*NPT + j];  hi = curve_x[k*NPT + j+1]; end
      default: begin lo = pole_x[k*NPT + j];  hi = pole_x[k*NPT + j+1]; end
    endcase
    return lo + (u - j) * (hi - lo);
  endfunction

  // follower k's pole (which 1 PA, 2 PB) at a node's own current i: a mirror node's pole is its diode's
  // gm over its capacitance, and that gm follows the current the node carries now, not the input error
  // (a node whose current falls turns off slowly). The table's pole at the error where the curve gives
  // i (the curve rises; held beyond its ends)
  function automatic real pole_at(input int which, input int k, input real i);
    real lo, hi, u;
    int j;
    if (i <= curve[k*NPT]) return lookup(which, k, -100.0e-3);
    if (i >= curve[k*NPT + NPT-1]) return lookup(which, k, 100.0e-3);
    j = 0;
    while (j < NPT - 2 && i > curve[k*NPT + j+1]) j = j + 1;
    lo = curve[k*NPT + j];
    hi = curve[k*NPT + j+1];
    u = (i - lo) / (hi - lo);
    return lookup(which, k, -100.0e-3 + (j + u) * DV_STEP);
  endfunction

  // The DAC's charge sharing: the DAC's capacitance c_dac at v_dac, switched onto reference k's OUT
  // through the switch's resistance r_sw for a time t_on (s), while the follower drives OUT with its
  // current i. Cdec (behind its series resistor R) and the DAC hold the charge Q = Cdec v_c + c_dac v_dac,
  // which grows by i t_on; their difference d = v_c - v_dac relaxes with tau = (R + r_sw) Cs, Cs their
  // series capacitance, to d_inf = i Cs (r_sw / Cdec - R / c_dac); OUT = v_c + R i_R with
  // i_R = (i r_sw - d) / (R + r_sw) the current into Cdec. Exact for a constant i; the chip's DAC
  // model calls it once per DT while its switch is closed (the kick bench does), and that step of the
  // model then leaves OUT's network to it.
  task share(input int k, input real c_dac, inout real v_dac, input real r_sw, input real t_on);
    real c_s, i, q, d, d_inf, tau;
    if (cdir[k] > 0.0) begin
      split(k, i_net[k], 1, c_dac, v_dac, r_sw, t_on);
    end else begin
      c_s = cdec[k] * c_dac / (cdec[k] + c_dac);
      i = i_net[k];
      q = cdec[k] * v_c[k] + c_dac * v_dac + i * t_on;
      d_inf = i * c_s * (r_sw / cdec[k] - rdec[k] / c_dac);
      tau = (rdec[k] + r_sw) * c_s;
      d = d_inf + (v_c[k] - v_dac - d_inf) * $exp(-t_on / tau);
      v_c[k] = (q + c_dac * d) / (cdec[k] + c_dac);
      v_dac = (q - cdec[k] * d) / (cdec[k] + c_dac);
      v_out[k] = v_c[k] + rdec[k] * (i * r_sw - d) / (rdec[k] + r_sw);
    end
    shared[k] = 1;
  endtask

  // A split Cdec (CDIR > 0): OUT holds CDIR and feeds Cdec through RDEC, and with on = 1 the DAC's c_dac
  // at v_dac through r_sw. The three node equations
  //   CDIR dv_out/dt = i - (v_out - v_c) / RDEC - (v_out - v_dac) / r_sw
  //   Cdec dv_c/dt   = (v_out - v_c) / RDEC,   c_dac dv_dac/dt = (v_out - v_dac) / r_sw
  // are stepped over t (s) in N_SPLIT backward-Euler steps of h (stable for any RC, charge kept exactly):
  // with a = CDIR / h, b = Cdec / h, c = c_dac / h, g1 = 1 / RDEC, g2 = 1 / r_sw,
  //   v_out' = (a v_out + i + g1 b v_c / (b + g1) + g2 c v_dac / (c + g2)) / (a + g1 b / (b + g1) + g2 c / (c + g2))
  //   v_c' = (b v_c + g1 v_out') / (b + g1),   v_dac' = (c v_dac + g2 v_out') / (c + g2)
  localparam int N_SPLIT = 20;
  task split(input int k, input real i, input bit on, input real c_dac, inout real v_dac, input real r_sw,
             input real t);
    real h, a, b, c, g1, g2, vo;
    h = t / N_SPLIT;
    a = cdir[k] / h;  b = cdec[k] / h;  g1 = 1.0 / rdec[k];
    c = on ? c_dac / h : 0.0;  g2 = on ? 1.0 / r_sw : 0.0;
    for (int n = 0; n < N_SPLIT; n = n + 1) begin
      vo = (a * v_out[k] + i + g1 * b * v_c[k] / (b + g1) + (on ? g2 * c * v_dac / (c + g2) : 0.0))
           / (a + g1 * b / (b + g1) + (on ? g2 * c / (c + g2) : 0.0));
      v_c[k] = (b * v_c[k] + g1 * vo) / (b + g1);
      if (on) v_dac = (c * v_dac + g2 * vo) / (c + g2);
      v_out[k] = vo;
    end
  endtask

  // the typ tables, or the named file
  task load_tables;
    int fd, n, j;
    real e, ih, im, il, pah, pam, pal, pbh, pbm, pbl, xh, xm, xl, pxh, pxm, pxl;
    if (CURVE_FILE == "") begin
      // the model bench's tables at typ (tt, 1.2 V, 27 C): model --corner typ --samples 0, netlists of 92cf7cb
      curve = '{-1.0675e-04, -1.0289e-04, -9.7311e-05, -8.9226e-05, -7.7486e-05, -6.0537e-05, -3.8986e-05, -1.8246e-05,
                0.0000e+00, 1.8103e-05, 3.8467e-05, 5.9322e-05, 7.5186e-05, 8.5795e-05, 9.2937e-05, 9.7819e-05,
                1.0119e-04, -8.8204e-05, -8.3004e-05, -7.6107e-05, -6.7290e-05, -5.6534e-05, -4.4021e-05, -3.0131e-05,
                -1.5324e-05, 0.0000e+00, 1.5495e-05, 3.0806e-05, 4.5482e-05, 5.8884e-05, 6.9872e-05, 7.7286e-05,
                8.1762e-05, 8.4459e-05, -1.1503e-04, -1.0892e-04, -1.0047e-04, -8.9112e-05, -7.4500e-05, -5.7001e-05,
                -3.7943e-05, -1.8801e-05, 0.0000e+00, 1.8805e-05, 3.7996e-05, 5.7280e-05, 7.5144e-05, 9.0000e-05,
                1.0137e-04, 1.0967e-04, 1.1559e-04};
      pole_a = '{1.0919e+08, 1.0427e+08, 1.0427e+08, 1.0427e+08, 1.0919e+08, 1.1434e+08, 2.1786e+08, 1.3746e+08,
                9.5100e+07, 1.5783e+08, 1.8121e+08, 1.3127e+08, 1.2537e+08, 1.3127e+08, 1.3127e+08, 1.3127e+08,
                1.2537e+08, 3.2975e+08, 3.2975e+08, 3.2975e+08, 3.2975e+08, 3.1491e+08, 3.1491e+08, 3.0073e+08,
                2.8720e+08, 2.6193e+08, 2.1786e+08, 1.5783e+08, 1.3127e+08, 1.1434e+08, 1.1434e+08, 1.1972e+08,
                1.1972e+08, 1.1972e+08, 1.0919e+08, 1.1434e+08, 3.6156e+08, 2.7427e+08, 1.9869e+08, 1.8121e+08,
                1.8121e+08, 2.2813e+08, 2.5014e+08, 2.5014e+08, 2.6193e+08, 2.8720e+08, 3.9644e+08, 4.9909e+08,
                5.7303e+08, 1.6526e+08, 1.8121e+08};
      pole_b = '{3.7860e+08, 4.1513e+08, 4.1513e+08, 4.5518e+08, 4.9909e+08, 5.7303e+08, 5.2261e+08, 1.0427e+09,
                6.0004e+08, 1.6526e+08, 1.8121e+08, 1.3746e+08, 1.3127e+08, 1.3127e+08, 1.3127e+08, 1.3127e+08,
                1.3127e+08, 3.2975e+08, 3.4529e+08, 3.4529e+08, 3.2975e+08, 3.2975e+08, 3.1491e+08, 3.0073e+08,
                2.8720e+08, 2.7427e+08, 3.0073e+08, 4.3469e+08, 5.7303e+08, 7.9101e+08, 9.5100e+08, 1.0427e+09,
                1.1434e+09, 1.0427e+09, 1.0427e+09, 9.9582e+08, 3.7860e+08, 4.7663e+08, 7.9101e+08, 9.5100e+08,
                8.2829e+08, 5.4724e+08, 6.0004e+08, 7.5540e+08, 8.6732e+08, 8.2829e+08, 5.4724e+08, 5.2261e+08,
                5.7303e+08, 9.0820e+08, 1.0427e+09};
      curve_x = '{-1.3192e-04, -1.1554e-04, -9.3973e-05, -6.7317e-05, -3.8112e-05, -1.1708e-05, 0.0000e+00, 0.0000e+00,
                0.0000e+00, 0.0000e+00, 0.0000e+00, 1.5104e-05, 4.9759e-05, 8.5198e-05, 1.1391e-04, 1.3652e-04,
                1.5366e-04, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00,
                0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00,
                0.0000e+00, 0.0000e+00, -1.0283e-05, -3.5564e-06, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00,
                0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00, 0.0000e+00,
                0.0000e+00, 4.9569e-06, 1.3702e-05};
      pole_x = '{1.1173e+08, 1.1173e+08, 1.1173e+08, 1.1173e+08, 1.1173e+08, 1.2537e+08, 6.2832e+07, 6.2832e+07,
                6.2832e+07, 6.2832e+07, 6.2832e+07, 1.4066e+08, 1.4066e+08, 1.2537e+08, 1.2537e+08, 1.2537e+08,
                1.2537e+08, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07,
                6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07,
                6.2832e+07, 6.2832e+07, 1.1173e+08, 1.1173e+08, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07,
                6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07, 6.2832e+07,
                6.2832e+07, 1.7708e+08, 1.5783e+08};
    end else begin
      fd = $fopen(CURVE_FILE, "r");
      if (fd == 0) $fatal(1, "ketref_model: can't open %0s", CURVE_FILE);
      for (j = 0; j < NPT; j = j + 1) begin
        n = $fscanf(fd, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f\n", e, ih, im, il, pah, pam, pal, pbh, pbm,
                    pbl, xh, xm, xl, pxh, pxm, pxl);
        if (n != 16 || (e - (-100.0e-3 + j * DV_STEP)) > 1e-6 || (e - (-100.0e-3 + j * DV_STEP)) < -1e-6)
          $fatal(1, "ketref_model: %0s, row %0d: not 16 numbers on the 12.5 mV grid", CURVE_FILE, j + 1);
        curve[j] = ih;  curve[NPT + j] = im;  curve[2*NPT + j] = il;
        pole_a[j] = pah;  pole_a[NPT + j] = pam;  pole_a[2*NPT + j] = pal;
        pole_b[j] = pbh;  pole_b[NPT + j] = pbm;  pole_b[2*NPT + j] = pbl;
        curve_x[j] = xh;  curve_x[NPT + j] = xm;  curve_x[2*NPT + j] = xl;
        pole_x[j] = pxh;  pole_x[NPT + j] = pxm;  pole_x[2*NPT + j] = pxl;
      end
      $fclose(fd);
    end
    // pole_at() reads the curve backwards: it must rise
    for (j = 0; j < 3*NPT; j = j + 1)
      if (j % NPT != 0 && !(curve[j] > curve[j-1]))
        $fatal(1, "ketref_model: follower %0d's current does not rise at row %0d", j / NPT, j % NPT + 1);
  endtask

  initial begin
    nan = $bitstoreal(64'h7ff8_0000_0000_0000);
    vos = '{VOS_H, VOS_M, VOS_L};
    cdec = '{CDEC_H, CDEC_M, CDEC_L};  rdec = '{RDEC_H, RDEC_M, RDEC_L};  cdir = '{CDIR_H, CDIR_M, CDIR_L};
    for (int k = 0; k < 3; k = k + 1)
      if (cdir[k] > 0.0 && !(rdec[k] > 0.0)) $fatal(1, "ketref_model: follower %0d has CDIR but no RDEC", k);
    c_in = '{C_IN_H, C_IN_M, C_IN_L};  c_cpl = '{C_CPL_H, C_CPL_M, C_CPL_L};
    r_tap = '{R_TAP_H, R_TAP_M, R_TAP_L};  r_force = '{R_FORCE_H, R_FORCE_M, R_FORCE_L};
    r_sense = '{R_SENSE_H, R_SENSE_M, R_SENSE_L};
    // the taps' own source resistance: the OTA holds VOTA and, through its loop, MID; T06 sits between
    r_src = '{0.0, RU / 2.0, 0.0};
    dv_vota = 0.0;
    t_en = 1.0;   // s: a model that starts with EN high starts settled (EN rose long ago)
    load_tables();
    forever #(DT * 1e9) step();
  end

  // one time step of every equation
  task step;
    real g_tap, g_force, g_sum, gs_sum, gsv_sum, v_inf, tau, i_sense, scale, e, i_h, tau_wake;
    real dz [0:3];
    tap_en = {TAP_EN_H, TAP_EN_M, TAP_EN_L};
    frc_en = {FRC_EN_H, FRC_EN_M, FRC_EN_L};
    sns_en = {SNS_EN_H, SNS_EN_M, SNS_EN_L};
    known = !(^{EN, tap_en, frc_en, sns_en} === 1'bx);
    pd = (EN !== 1'b1);                 // power-down: every block off, VOTA and the references pulled to VSS
    powered = (VDD - VSS >= VDD_MIN) && (IBIAS >= IBIAS_MIN) && !pd;
    scale = powered ? IBIAS / IBIAS_NOM : 0.0;
    // wake-up: VOTA = wake x its settled value, wake = 1 - exp(-t_en / tau_wake), with tau_wake such that
    // 0.8 V comes within 0.2 mV at T_WAKE: tau_wake = T_WAKE / ln(0.8 V / 0.2 mV); the followers track it
    t_en = powered ? t_en + DT : 0.0;
    tau_wake = T_WAKE / $ln(0.8 / 0.2e-3);
    wake = 1.0 - $exp(-t_en / tau_wake);
    // OTA and ladder at rest, and VOTA's move under the current VRHIGH's input returns through its tap
    // switch, through VOTA's impedance (controllable canonical form in u = s Z_T)
    vota = powered ? VSS + wake * A0_OTA * (VBG - VSS + VOS_OTA) / (1.0 + A0_OTA * BETA) : VSS;
    if (pd) begin
      zx = '{0.0, 0.0, 0.0, 0.0};  dv_vota = 0.0;
    end else if (started) begin
      i_h = TAP_EN_H === 1'b1 ? (v_in[0] - vota - dv_vota) / r_tap[0] : 0.0;
      dz = '{zx[1], zx[2], zx[3], i_h - Z_A0 * zx[0] - Z_A1 * zx[1] - Z_A2 * zx[2] - Z_A3 * zx[3]};
      for (int j = 0; j < 4; j = j + 1) zx[j] = zx[j] + DT / Z_T * dz[j];
      dv_vota = Z_B0 * zx[0] + Z_B1 * zx[1] + Z_B2 * zx[2] + Z_B3 * zx[3];
    end
    vota = vota + dv_vota;
    v_tap = '{vota, VSS + K06 * (vota - dv_vota - VSS), VSS + BETA * (vota - dv_vota - VSS)};
    // the first step starts at rest: each reference on its tap plus its offset, the sense node at VSS
    // (powered: settled, as if EN had risen long ago; in power-down: everything at VSS)
    if (!started) begin
      for (int k = 0; k < 3; k = k + 1) begin
        v_in[k] = v_tap[k];  i_x[k] = 0.0;  i_a[k] = 0.0;  i_b[k] = 0.0;  i_out[k] = 0.0;  i_net[k] = 0.0;  shared[k] = 0;
        v_c[k] = v_tap[k] + (powered ? vos[k] : 0.0);  v_out[k] = v_c[k];  v_out_last[k] = v_out[k];
      end
      v_s = VSS;
      zx = '{0.0, 0.0, 0.0, 0.0};  dv_vota = 0.0;
      started = 1;
    end
    if (known) begin
      gs_sum = 1.0 / R_TESTER;  gsv_sum = VSS / R_TESTER;
      for (int k = 0; k < 3; k = k + 1) begin
        // the input node: OUT's move since the last step couples onto it through the pair; the tap
        // switch and the force path then pull it, through their own resistance, to what they hold
        // together (the tap behind its source resistance: a broken controller's fight shows)
        v_in[k] = v_in[k] + c_cpl[k] / (c_in[k] + c_cpl[k]) * (v_out[k] - v_out_last[k]);
        v_out_last[k] = v_out[k];
        g_tap = tap_en[2-k] ? 1.0 / (r_tap[k] + r_src[k]) : 0.0;
        g_force = frc_en[2-k] ? 1.0 / r_force[k] : 0.0;
        g_sum = g_tap + g_force;
        if (g_sum > 0.0) begin
          v_inf = (g_tap * v_tap[k] + g_force * ATEST_F) / g_sum;
          tau = (c_in[k] + c_cpl[k]) / ((tap_en[2-k] ? 1.0 / r_tap[k] : 0.0) + g_force);
          v_in[k] = v_inf + (v_in[k] - v_inf) * $exp(-DT / tau);
        end
        // the follower: the curve's current at the input error and the fast path's excess (X less its
        // low-pass at PX), through the pair's load pole at that error and the output mirror's pole at its
        // own current, into OUT; OUT passes it, less the sense load, through Cdec's series resistor onto
        // Cdec (or, while the DAC is on OUT, share() steps that network)
        e = v_in[k] + vos[k] - v_out[k];
        i_x[k] = i_x[k] + DT * lookup(4, k, e) * ((powered ? lookup(3, k, e) : 0.0) - i_x[k]);
        i_a[k] = i_a[k] + DT * lookup(1, k, e)
                 * ((powered ? lookup(0, k, e) + lookup(3, k, e) : 0.0) - i_x[k] - i_a[k]);
        i_b[k] = i_b[k] + DT * pole_at(2, k, i_b[k]) * (i_a[k] - i_b[k]);
        i_out[k] = i_b[k];
        // the sense path (offset test and reference read alike): OUT feeds the tester's R || C through
        // R_SENSE; at DC the follower sources that current at the input error where its curve gives it,
        // so the reference drops by about i / (dI/de at rest), its output resistance
        i_sense = sns_en[2-k] ? (v_out[k] - v_s) / r_sense[k] : 0.0;
        if (pd) begin
          // power-down: the follower is off and its pull-down holds OUT and Cdec at VSS
          i_x[k] = 0.0;  i_a[k] = 0.0;  i_b[k] = 0.0;  i_out[k] = 0.0;
          v_c[k] = VSS;  v_out[k] = VSS;
        end else if (!shared[k] && cdir[k] > 0.0) begin
          split(k, i_out[k] - i_sense, 0, 0.0, v_none, 1.0, DT);
        end else if (!shared[k]) begin
          v_c[k] = v_c[k] + DT * i_net[k] / cdec[k];
          v_out[k] = v_c[k] + rdec[k] * (i_out[k] - i_sense);
        end
        i_net[k] = i_out[k] - i_sense;
        shared[k] = 0;
        if (sns_en[2-k]) begin
          gs_sum = gs_sum + 1.0 / r_sense[k];  gsv_sum = gsv_sum + v_out[k] / r_sense[k];
        end
      end
      // ATEST_S on the tester's R || C, exact for one step of the sense paths' RC
      v_inf = gsv_sum / gs_sum;  tau = C_TESTER / gs_sum;
      v_s = v_inf + (v_s - v_inf) * $exp(-DT / tau);
    end
    idd = pd ? IDD_PD : scale * (IQ_BIAS + IQ_OTA + IQ_H + IQ_M + IQ_L + IQ_TMUX)
                        + (powered ? (vota - VSS) / (4.0 * RU) : 0.0);
    VRHIGH = known ? v_out[0] : nan;
    VRMID = known ? v_out[1] : nan;
    VRLOW = known ? v_out[2] : nan;
    ATEST_S = known ? v_s : nan;
  endtask

endmodule
