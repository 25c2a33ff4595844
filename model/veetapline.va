// Small-signal behavioural view of the veetapline canceller around its operating point
`include "constants.vams"
`include "disciplines.vams"

module veetapline(vdd, vss, rfin, isum, iref,
  tap0_sign, tap0_mag0, tap0_mag1, tap0_mag2, tap0_mag3, tap0_mag4, tap0_mag5,
  tap1_sign, tap1_mag0, tap1_mag1, tap1_mag2, tap1_mag3, tap1_mag4, tap1_mag5,
  tap2_sign, tap2_mag0, tap2_mag1, tap2_mag2, tap2_mag3, tap2_mag4, tap2_mag5,
  tap3_sign, tap3_mag0, tap3_mag1, tap3_mag2, tap3_mag3, tap3_mag4, tap3_mag5,
  tune1_0, tune1_1, tune1_2, tune1_3, tune2_0, tune2_1, tune2_2, tune2_3, tune3_0, tune3_1, tune3_2, tune3_3);

  inout vdd, vss, rfin, isum, iref;
  input tap0_sign, tap0_mag0, tap0_mag1, tap0_mag2, tap0_mag3, tap0_mag4, tap0_mag5;
  input tap1_sign, tap1_mag0, tap1_mag1, tap1_mag2, tap1_mag3, tap1_mag4, tap1_mag5;
  input tap2_sign, tap2_mag0, tap2_mag1, tap2_mag2, tap2_mag3, tap2_mag4, tap2_mag5;
  input tap3_sign, tap3_mag0, tap3_mag1, tap3_mag2, tap3_mag3, tap3_mag4, tap3_mag5;
  input tune1_0, tune1_1, tune1_2, tune1_3, tune2_0, tune2_1, tune2_2, tune2_3, tune3_0, tune3_1, tune3_2, tune3_3;
  electrical vdd, vss, rfin, isum, iref;
  electrical tap0_sign, tap0_mag0, tap0_mag1, tap0_mag2, tap0_mag3, tap0_mag4, tap0_mag5;
  electrical tap1_sign, tap1_mag0, tap1_mag1, tap1_mag2, tap1_mag3, tap1_mag4, tap1_mag5;
  electrical tap2_sign, tap2_mag0, tap2_mag1, tap2_mag2, tap2_mag3, tap2_mag4, tap2_mag5;
  electrical tap3_sign, tap3_mag0, tap3_mag1, tap3_mag2, tap3_mag3, tap3_mag4, tap3_mag5;
  electrical tune1_0, tune1_1, tune1_2, tune1_3, tune2_0, tune2_1, tune2_2, tune2_3, tune3_0, tune3_1, tune3_2, tune3_3;

  // internal signal nodes, in volts of the differential line
  electrical xin, cin, o0;
  electrical x1, c1, y1, o1;
  electrical x2, c2, y2, o2;
  electrical x3, c3, y3, o3;
  electrical u0, u1, u2, u3;

  // SUPPLY, REFERENCE AND INPUT
  parameter real idd = 29m from [0:inf);
  parameter real riref = 10k from (0:inf);
  parameter real gin = 20m;
  parameter real cinp = 0 from [0:inf);

  // INPUT BUFFER
  parameter real kin = 0.5;
  parameter real tzin = 0;
  parameter real tpin = 10p from [0:inf);

  // stage 1, one zero and pole per tune code
  parameter real k1_0 = 0.6, k1_1 = 0.6, k1_2 = 0.6, k1_3 = 0.6, k1_4 = 0.6, k1_5 = 0.6, k1_6 = 0.6, k1_7 = 0.6;
  parameter real k1_8 = 0.6, k1_9 = 0.6, k1_10 = 0.6, k1_11 = 0.6, k1_12 = 0.6, k1_13 = 0.6, k1_14 = 0.6, k1_15 = 0.6;
  parameter real tz1_0 = -80p, tz1_1 = -80p, tz1_2 = -80p, tz1_3 = -80p, tz1_4 = -80p, tz1_5 = -80p, tz1_6 = -80p, tz1_7 = -80p;
  parameter real tz1_8 = -80p, tz1_9 = -80p, tz1_10 = -80p, tz1_11 = -80p, tz1_12 = -80p, tz1_13 = -80p, tz1_14 = -80p, tz1_15 = -80p;
  parameter real tp1_0 = 80p, tp1_1 = 80p, tp1_2 = 80p, tp1_3 = 80p, tp1_4 = 80p, tp1_5 = 80p, tp1_6 = 80p, tp1_7 = 80p;
  parameter real tp1_8 = 80p, tp1_9 = 80p, tp1_10 = 80p, tp1_11 = 80p, tp1_12 = 80p, tp1_13 = 80p, tp1_14 = 80p, tp1_15 = 80p;
  parameter real tb1 = 10p from [0:inf);
  // stage 2, one zero and pole per tune code
  parameter real k2_0 = 0.6, k2_1 = 0.6, k2_2 = 0.6, k2_3 = 0.6, k2_4 = 0.6, k2_5 = 0.6, k2_6 = 0.6, k2_7 = 0.6;
  parameter real k2_8 = 0.6, k2_9 = 0.6, k2_10 = 0.6, k2_11 = 0.6, k2_12 = 0.6, k2_13 = 0.6, k2_14 = 0.6, k2_15 = 0.6;
  parameter real tz2_0 = -80p, tz2_1 = -80p, tz2_2 = -80p, tz2_3 = -80p, tz2_4 = -80p, tz2_5 = -80p, tz2_6 = -80p, tz2_7 = -80p;
  parameter real tz2_8 = -80p, tz2_9 = -80p, tz2_10 = -80p, tz2_11 = -80p, tz2_12 = -80p, tz2_13 = -80p, tz2_14 = -80p, tz2_15 = -80p;
  parameter real tp2_0 = 80p, tp2_1 = 80p, tp2_2 = 80p, tp2_3 = 80p, tp2_4 = 80p, tp2_5 = 80p, tp2_6 = 80p, tp2_7 = 80p;
  parameter real tp2_8 = 80p, tp2_9 = 80p, tp2_10 = 80p, tp2_11 = 80p, tp2_12 = 80p, tp2_13 = 80p, tp2_14 = 80p, tp2_15 = 80p;
  parameter real tb2 = 10p from [0:inf);
  // stage 3, one zero and pole per tune code
  parameter real k3_0 = 0.6, k3_1 = 0.6, k3_2 = 0.6, k3_3 = 0.6, k3_4 = 0.6, k3_5 = 0.6, k3_6 = 0.6, k3_7 = 0.6;
  parameter real k3_8 = 0.6, k3_9 = 0.6, k3_10 = 0.6, k3_11 = 0.6, k3_12 = 0.6, k3_13 = 0.6, k3_14 = 0.6, k3_15 = 0.6;
  parameter real tz3_0 = -80p, tz3_1 = -80p, tz3_2 = -80p, tz3_3 = -80p, tz3_4 = -80p, tz3_5 = -80p, tz3_6 = -80p, tz3_7 = -80p;
  parameter real tz3_8 = -80p, tz3_9 = -80p, tz3_10 = -80p, tz3_11 = -80p, tz3_12 = -80p, tz3_13 = -80p, tz3_14 = -80p, tz3_15 = -80p;
  parameter real tp3_0 = 80p, tp3_1 = 80p, tp3_2 = 80p, tp3_3 = 80p, tp3_4 = 80p, tp3_5 = 80p, tp3_6 = 80p, tp3_7 = 80p;
  parameter real tp3_8 = 80p, tp3_9 = 80p, tp3_10 = 80p, tp3_11 = 80p, tp3_12 = 80p, tp3_13 = 80p, tp3_14 = 80p, tp3_15 = 80p;
  parameter real tb3 = 10p from [0:inf);

  // TAPS
  parameter real fref = 2G from (0:inf);
  // tap 0, bit weights at fref for each sign
  parameter real g0p0 = 0, g0p1 = 0, g0p2 = 0, g0p3 = 0, g0p4 = 0, g0p5 = 0;
  parameter real g0n0 = 0, g0n1 = 0, g0n2 = 0, g0n3 = 0, g0n4 = 0, g0n5 = 0;
  parameter real b0p0 = 0, b0p1 = 0, b0p2 = 0, b0p3 = 0, b0p4 = 0, b0p5 = 0;
  parameter real b0n0 = 0, b0n1 = 0, b0n2 = 0, b0n3 = 0, b0n4 = 0, b0n5 = 0;
  parameter real idc0p = 0, idc0n = 0;
  parameter real tt0 = 0 from [0:inf), gy0p = 0, gy0n = 0, cy0p = 0, cy0n = 0, in0z = 0 from [0:inf), in0f = 0 from [0:inf);
  // tap 1, bit weights at fref for each sign
  parameter real g1p0 = 0, g1p1 = 0, g1p2 = 0, g1p3 = 0, g1p4 = 0, g1p5 = 0;
  parameter real g1n0 = 0, g1n1 = 0, g1n2 = 0, g1n3 = 0, g1n4 = 0, g1n5 = 0;
  parameter real b1p0 = 0, b1p1 = 0, b1p2 = 0, b1p3 = 0, b1p4 = 0, b1p5 = 0;
  parameter real b1n0 = 0, b1n1 = 0, b1n2 = 0, b1n3 = 0, b1n4 = 0, b1n5 = 0;
  parameter real idc1p = 0, idc1n = 0;
  parameter real tt1 = 0 from [0:inf), gy1p = 0, gy1n = 0, cy1p = 0, cy1n = 0, in1z = 0 from [0:inf), in1f = 0 from [0:inf);
  // tap 2, bit weights at fref for each sign
  parameter real g2p0 = 0, g2p1 = 0, g2p2 = 0, g2p3 = 0, g2p4 = 0, g2p5 = 0;
  parameter real g2n0 = 0, g2n1 = 0, g2n2 = 0, g2n3 = 0, g2n4 = 0, g2n5 = 0;
  parameter real b2p0 = 0, b2p1 = 0, b2p2 = 0, b2p3 = 0, b2p4 = 0, b2p5 = 0;
  parameter real b2n0 = 0, b2n1 = 0, b2n2 = 0, b2n3 = 0, b2n4 = 0, b2n5 = 0;
  parameter real idc2p = 0, idc2n = 0;
  parameter real tt2 = 0 from [0:inf), gy2p = 0, gy2n = 0, cy2p = 0, cy2n = 0, in2z = 0 from [0:inf), in2f = 0 from [0:inf);
  // tap 3, bit weights at fref for each sign
  parameter real g3p0 = 0, g3p1 = 0, g3p2 = 0, g3p3 = 0, g3p4 = 0, g3p5 = 0;
  parameter real g3n0 = 0, g3n1 = 0, g3n2 = 0, g3n3 = 0, g3n4 = 0, g3n5 = 0;
  parameter real b3p0 = 0, b3p1 = 0, b3p2 = 0, b3p3 = 0, b3p4 = 0, b3p5 = 0;
  parameter real b3n0 = 0, b3n1 = 0, b3n2 = 0, b3n3 = 0, b3n4 = 0, b3n5 = 0;
  parameter real idc3p = 0, idc3n = 0;
  parameter real tt3 = 0 from [0:inf), gy3p = 0, gy3n = 0, cy3p = 0, cy3n = 0, in3z = 0 from [0:inf), in3f = 0 from [0:inf);

  // LINE LOADING, change of each tap's input node at 2 GHz as that tap goes from code 0 to full scale
  parameter real ld0r = 0, ld0i = 0, ld1r = 0, ld1i = 0, ld2r = 0, ld2i = 0, ld3r = 0, ld3i = 0;

  // OWN ADMITTANCE AT ISUM, all taps at code 0
  parameter real gout = 0;
  parameter real cout = 0 from [0:inf);

  // NOISE, at the buffer output and at each stage output
  parameter real en0 = 0 from [0:inf), en1 = 0 from [0:inf), en2 = 0 from [0:inf), en3 = 0 from [0:inf);

  real high, omega;
  integer code1, code2, code3;
  real k1, tz1, tp1, k2, tz2, tp2, k3, tz3, tp3;
  integer m0, m1, m2, m3, n0, n1, n2, n3;
  real w0r, w0i, w1r, w1i, w2r, w2i, w3r, w3i;
  real yg, yc, noise_sum;

  // one of sixteen values by tune code
  analog function real pick;
    input code, p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, p12, p13, p14, p15;
    integer code;
    real p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, p12, p13, p14, p15;
    case (code)
      0: pick = p0;    1: pick = p1;    2: pick = p2;    3: pick = p3;
      4: pick = p4;    5: pick = p5;    6: pick = p6;    7: pick = p7;
      8: pick = p8;    9: pick = p9;    10: pick = p10;  11: pick = p11;
      12: pick = p12;  13: pick = p13;  14: pick = p14;  default: pick = p15;
    endcase
  endfunction

  // sum of the weights of the set bits of a magnitude code
  analog function real bits;
    input code, a0, a1, a2, a3, a4, a5;
    integer code;
    real a0, a1, a2, a3, a4, a5;
    bits = (code % 2) * a0 + ((code / 2) % 2) * a1 + ((code / 4) % 2) * a2
         + ((code / 8) % 2) * a3 + ((code / 16) % 2) * a4 + ((code / 32) % 2) * a5;
  endfunction

  analog begin
    high = 0.5 * V(vdd, vss);
    omega = `M_TWO_PI * fref;

    // CODES
    code1 = (V(tune1_0, vss) > high) + 2 * (V(tune1_1, vss) > high) + 4 * (V(tune1_2, vss) > high) + 8 * (V(tune1_3, vss) > high);
    code2 = (V(tune2_0, vss) > high) + 2 * (V(tune2_1, vss) > high) + 4 * (V(tune2_2, vss) > high) + 8 * (V(tune2_3, vss) > high);
    code3 = (V(tune3_0, vss) > high) + 2 * (V(tune3_1, vss) > high) + 4 * (V(tune3_2, vss) > high) + 8 * (V(tune3_3, vss) > high);
    m0 = (V(tap0_mag0, vss) > high) + 2 * (V(tap0_mag1, vss) > high) + 4 * (V(tap0_mag2, vss) > high)
       + 8 * (V(tap0_mag3, vss) > high) + 16 * (V(tap0_mag4, vss) > high) + 32 * (V(tap0_mag5, vss) > high);
    m1 = (V(tap1_mag0, vss) > high) + 2 * (V(tap1_mag1, vss) > high) + 4 * (V(tap1_mag2, vss) > high)
       + 8 * (V(tap1_mag3, vss) > high) + 16 * (V(tap1_mag4, vss) > high) + 32 * (V(tap1_mag5, vss) > high);
    m2 = (V(tap2_mag0, vss) > high) + 2 * (V(tap2_mag1, vss) > high) + 4 * (V(tap2_mag2, vss) > high)
       + 8 * (V(tap2_mag3, vss) > high) + 16 * (V(tap2_mag4, vss) > high) + 32 * (V(tap2_mag5, vss) > high);
    m3 = (V(tap3_mag0, vss) > high) + 2 * (V(tap3_mag1, vss) > high) + 4 * (V(tap3_mag2, vss) > high)
       + 8 * (V(tap3_mag3, vss) > high) + 16 * (V(tap3_mag4, vss) > high) + 32 * (V(tap3_mag5, vss) > high);
    n0 = V(tap0_sign, vss) > high;
    n1 = V(tap1_sign, vss) > high;
    n2 = V(tap2_sign, vss) > high;
    n3 = V(tap3_sign, vss) > high;

    // SUPPLY AND REFERENCE
    I(vdd, vss) <+ idd;
    I(iref, vss) <+ V(iref, vss) / riref;

    // INPUT: Y_in = gin + j omega cinp, buffer kin (1 + s tzin) / (1 + s tpin)
    I(rfin, vss) <+ gin * V(rfin, vss) + cinp * ddt(V(rfin, vss));
    I(xin) <+ V(xin) - V(rfin, vss) + tpin * ddt(V(xin));
    I(cin) <+ V(cin) - kin * ((1 - tzin / tpin) * V(xin) + tzin / tpin * V(rfin, vss));
    I(o0) <+ V(o0) - (1 + ld0r * m0 / 63.0) * V(cin) - ld0i * m0 / 63.0 / omega * ddt(V(cin));
    I(o0) <+ white_noise(en0 * en0, "buffer");

    // STAGES: H = k (1 + s tz) / (1 + s tp) / (1 + s tb), zero and pole of the stage's own tune code
    k1 = pick(code1, k1_0, k1_1, k1_2, k1_3, k1_4, k1_5, k1_6, k1_7, k1_8, k1_9, k1_10, k1_11, k1_12, k1_13, k1_14, k1_15);
    tz1 = pick(code1, tz1_0, tz1_1, tz1_2, tz1_3, tz1_4, tz1_5, tz1_6, tz1_7, tz1_8, tz1_9, tz1_10, tz1_11, tz1_12, tz1_13, tz1_14, tz1_15);
    tp1 = pick(code1, tp1_0, tp1_1, tp1_2, tp1_3, tp1_4, tp1_5, tp1_6, tp1_7, tp1_8, tp1_9, tp1_10, tp1_11, tp1_12, tp1_13, tp1_14, tp1_15);
    k2 = pick(code2, k2_0, k2_1, k2_2, k2_3, k2_4, k2_5, k2_6, k2_7, k2_8, k2_9, k2_10, k2_11, k2_12, k2_13, k2_14, k2_15);
    tz2 = pick(code2, tz2_0, tz2_1, tz2_2, tz2_3, tz2_4, tz2_5, tz2_6, tz2_7, tz2_8, tz2_9, tz2_10, tz2_11, tz2_12, tz2_13, tz2_14, tz2_15);
    tp2 = pick(code2, tp2_0, tp2_1, tp2_2, tp2_3, tp2_4, tp2_5, tp2_6, tp2_7, tp2_8, tp2_9, tp2_10, tp2_11, tp2_12, tp2_13, tp2_14, tp2_15);
    k3 = pick(code3, k3_0, k3_1, k3_2, k3_3, k3_4, k3_5, k3_6, k3_7, k3_8, k3_9, k3_10, k3_11, k3_12, k3_13, k3_14, k3_15);
    tz3 = pick(code3, tz3_0, tz3_1, tz3_2, tz3_3, tz3_4, tz3_5, tz3_6, tz3_7, tz3_8, tz3_9, tz3_10, tz3_11, tz3_12, tz3_13, tz3_14, tz3_15);
    tp3 = pick(code3, tp3_0, tp3_1, tp3_2, tp3_3, tp3_4, tp3_5, tp3_6, tp3_7, tp3_8, tp3_9, tp3_10, tp3_11, tp3_12, tp3_13, tp3_14, tp3_15);

    I(x1) <+ V(x1) - V(o0) + tp1 * ddt(V(x1));
    I(c1) <+ V(c1) - k1 * ((1 - tz1 / tp1) * V(x1) + tz1 / tp1 * V(o0));
    I(y1) <+ V(y1) - V(c1) + tb1 * ddt(V(y1));
    I(o1) <+ V(o1) - (1 + ld1r * m1 / 63.0) * V(y1) - ld1i * m1 / 63.0 / omega * ddt(V(y1));
    I(o1) <+ white_noise(en1 * en1, "stage1");

    I(x2) <+ V(x2) - V(o1) + tp2 * ddt(V(x2));
    I(c2) <+ V(c2) - k2 * ((1 - tz2 / tp2) * V(x2) + tz2 / tp2 * V(o1));
    I(y2) <+ V(y2) - V(c2) + tb2 * ddt(V(y2));
    I(o2) <+ V(o2) - (1 + ld2r * m2 / 63.0) * V(y2) - ld2i * m2 / 63.0 / omega * ddt(V(y2));
    I(o2) <+ white_noise(en2 * en2, "stage2");

    I(x3) <+ V(x3) - V(o2) + tp3 * ddt(V(x3));
    I(c3) <+ V(c3) - k3 * ((1 - tz3 / tp3) * V(x3) + tz3 / tp3 * V(o2));
    I(y3) <+ V(y3) - V(c3) + tb3 * ddt(V(y3));
    I(o3) <+ V(o3) - (1 + ld3r * m3 / 63.0) * V(y3) - ld3i * m3 / 63.0 / omega * ddt(V(y3));
    I(o3) <+ white_noise(en3 * en3, "stage3");

    // TAP WEIGHTS: W = sum of the set bits' complex weights at fref, in the tap's sign
    w0r = n0 ? bits(m0, g0n0, g0n1, g0n2, g0n3, g0n4, g0n5) : bits(m0, g0p0, g0p1, g0p2, g0p3, g0p4, g0p5);
    w0i = n0 ? bits(m0, b0n0, b0n1, b0n2, b0n3, b0n4, b0n5) : bits(m0, b0p0, b0p1, b0p2, b0p3, b0p4, b0p5);
    w1r = n1 ? bits(m1, g1n0, g1n1, g1n2, g1n3, g1n4, g1n5) : bits(m1, g1p0, g1p1, g1p2, g1p3, g1p4, g1p5);
    w1i = n1 ? bits(m1, b1n0, b1n1, b1n2, b1n3, b1n4, b1n5) : bits(m1, b1p0, b1p1, b1p2, b1p3, b1p4, b1p5);
    w2r = n2 ? bits(m2, g2n0, g2n1, g2n2, g2n3, g2n4, g2n5) : bits(m2, g2p0, g2p1, g2p2, g2p3, g2p4, g2p5);
    w2i = n2 ? bits(m2, b2n0, b2n1, b2n2, b2n3, b2n4, b2n5) : bits(m2, b2p0, b2p1, b2p2, b2p3, b2p4, b2p5);
    w3r = n3 ? bits(m3, g3n0, g3n1, g3n2, g3n3, g3n4, g3n5) : bits(m3, g3p0, g3p1, g3p2, g3p3, g3p4, g3p5);
    w3i = n3 ? bits(m3, b3n0, b3n1, b3n2, b3n3, b3n4, b3n5) : bits(m3, b3p0, b3p1, b3p2, b3p3, b3p4, b3p5);

    // TAP CURRENTS: u = (P v + Q dv/dt) / (1 + s tt), P + j omega Q = W (1 + j omega tt), so u = W v at fref
    I(u0) <+ V(u0) - (w0r - omega * tt0 * w0i) * V(o0) - (w0i / omega + tt0 * w0r) * ddt(V(o0)) + tt0 * ddt(V(u0));
    I(u1) <+ V(u1) - (w1r - omega * tt1 * w1i) * V(o1) - (w1i / omega + tt1 * w1r) * ddt(V(o1)) + tt1 * ddt(V(u1));
    I(u2) <+ V(u2) - (w2r - omega * tt2 * w2i) * V(o2) - (w2i / omega + tt2 * w2r) * ddt(V(o2)) + tt2 * ddt(V(u2));
    I(u3) <+ V(u3) - (w3r - omega * tt3 * w3i) * V(o3) - (w3i / omega + tt3 * w3r) * ddt(V(o3)) + tt3 * ddt(V(u3));

    // SUMMING NODE: the tap currents leave isum, beside the own admittance that moves with each tap's magnitude
    I(isum, vss) <+ -(V(u0) + V(u1) + V(u2) + V(u3));
    I(isum, vss) <+ -(m0 / 63.0) * (n0 ? idc0n : idc0p) - (m1 / 63.0) * (n1 ? idc1n : idc1p)
                    - (m2 / 63.0) * (n2 ? idc2n : idc2p) - (m3 / 63.0) * (n3 ? idc3n : idc3p);
    yg = gout + (m0 / 63.0) * (n0 ? gy0n : gy0p) + (m1 / 63.0) * (n1 ? gy1n : gy1p)
       + (m2 / 63.0) * (n2 ? gy2n : gy2p) + (m3 / 63.0) * (n3 ? gy3n : gy3p);
    yc = cout + (m0 / 63.0) * (n0 ? cy0n : cy0p) + (m1 / 63.0) * (n1 ? cy1n : cy1p)
       + (m2 / 63.0) * (n2 ? cy2n : cy2p) + (m3 / 63.0) * (n3 ? cy3n : cy3p);
    I(isum, vss) <+ yg * V(isum, vss) + yc * ddt(V(isum, vss));

    // TAP NOISE: each tap's output noise moves from its code-0 value to its full-scale value with the magnitude
    noise_sum = in0z * in0z + (m0 / 63.0) * (in0f * in0f - in0z * in0z)
              + in1z * in1z + (m1 / 63.0) * (in1f * in1f - in1z * in1z)
              + in2z * in2z + (m2 / 63.0) * (in2f * in2f - in2z * in2z)
              + in3z * in3z + (m3 / 63.0) * (in3f * in3f - in3z * in3z);
    I(isum, vss) <+ white_noise(noise_sum, "taps");
  end
endmodule
