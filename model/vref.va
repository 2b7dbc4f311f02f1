// cavern-vref: VREF and TPIN against temperature, supply, trim code and test mode
`include "constants.vams"
`include "disciplines.vams"

module vref_model(VDD, VSS, VREF, TPIN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TM0, TM1,
                  OTRIM0, OTRIM1, OTRIM2, OTRIM3, OTRIM4, OTRIM5, CHOP);
  inout VDD, VSS, VREF, TPIN;
  input TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TM0, TM1, OTRIM0, OTRIM1, OTRIM2, OTRIM3, OTRIM4, OTRIM5, CHOP;
  electrical VDD, VSS, VREF, TPIN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TM0, TM1;
  electrical OTRIM0, OTRIM1, OTRIM2, OTRIM3, OTRIM4, OTRIM5, CHOP;

  parameter real tnom = 27.0;
  parameter real vdd0 = 1.8;

  // unit pnp: VBE = nf VT ln(IE / IS(T)); Q2 is na units
  parameter real is0 = 5.4e-18 from (0:inf);
  parameter real nf = 1.0 from (0.5:2);
  parameter real xti = 5.0;
  parameter real eg = 1.11;
  parameter real na = 8.0 from (1:inf);
  // dVBE of Q1 over Q2 at equal currents: nd (1 + ndtc dT + ndtc2 dT^2) VT ln(na)
  parameter real nd = 1.0 from (0:inf);
  parameter real ndtc = 0.0;
  parameter real ndtc2 = 0.0;

  // R1 at code 0 and what each trim bit takes off it; R2, R3
  parameter real r1 = 66.5e3 from (0:inf);
  parameter real r1tc1 = 0.0;
  parameter real r1tc2 = 0.0;
  parameter real dr0 = 0.16e3;
  parameter real dr1 = 0.32e3;
  parameter real dr2 = 0.64e3;
  parameter real dr3 = 1.28e3;
  parameter real dr4 = 2.56e3;
  parameter real drtc1 = 0.0;
  parameter real drtc2 = 0.0;
  parameter real r2 = 525e3 from (0:inf);
  parameter real r2tc1 = 0.0;
  parameter real r2tc2 = 0.0;
  parameter real r3 = 329e3 from (0:inf);
  parameter real r3tc1 = 0.0;
  parameter real r3tc2 = 0.0;

  // mirror: VREF leg and replica leg against leg A
  parameter real m3 = 1.0;
  parameter real m3tc1 = 0.0;
  parameter real m3tc2 = 0.0;
  parameter real mr = 1.0;
  // the replica's pnp: Q1's saturation current over the replica's (Q1's units over the replica's one)
  parameter real nrep = 1.0 from (0:inf);

  // error at the taps: amplifier offset and the taps' ratio error
  parameter real vos = 0.0;
  parameter real etap = 0.0;
  parameter real ktap = 0.75 from (0:1];

  // output trim: R3's six segments at its VSS end; bit k at 1 leaves segment k whole, which adds ow_k of R3
  // (R3 at mid code 32, OTRIM5 alone). VREF and its output resistance scale by 1 + sum ow_k (bit_k - mid_k);
  // the defaults leave the output trim out
  parameter real ow0 = 0.0;
  parameter real ow1 = 0.0;
  parameter real ow2 = 0.0;
  parameter real ow3 = 0.0;
  parameter real ow4 = 0.0;
  parameter real ow5 = 0.0;

  // a die's mismatch by its shape, e(T) = a + b (T - T0) + c kappa(T), kappa = (T/T0) ln(T/T0) - (T/T0 - 1):
  // ea, eb, ec every group's but the input pair's; pa, pb, pc the input pair's, which CHOP turns over
  parameter real ea = 0.0;
  parameter real eb = 0.0;
  parameter real ec = 0.0;
  parameter real pa = 0.0;
  parameter real pb = 0.0;
  parameter real pc = 0.0;

  // supply: VREF's change per volt
  parameter real kline = 0.0;

  // correction: PTAT node, knee, slope
  parameter real vp0 = 0.34;
  parameter real vptc = 0.0;
  parameter real vptc2 = 0.0;
  parameter real rptat = 100e3 from (0:inf);
  parameter real vknee = 0.36;
  parameter real wknee = 0.01 from (0:inf);
  parameter real ginl = 1e-7 from [0:inf);

  // test mux
  parameter real ron = 10e3 from (0:inf);
  parameter real goff = 1e-12 from (0:inf);
  parameter real vswing = 0.02 from (0:inf);

  real temp, dtemp, vt, half;
  real b0, b1, b2, b3, b4, t0, t1, sel01, sel10, sel11, en;
  real rr1, rr2, rr3, is, delta, iptat, ie1, vbe, ileg, ier, vber;
  real vptat, inl, vopen;
  real oscale, chop, ratio, shape, edie, rout;

  analog function real high;
    input v, threshold, swing;
    real v, threshold, swing;
    high = 1.0 / (1.0 + exp(-(v - threshold) / swing));
  endfunction

  analog begin
    temp = $temperature;
    dtemp = temp - (tnom + `P_CELSIUS0);
    vt = `P_K * temp / `P_Q;

    // pins as logic against half the supply
    half = 0.5 * V(VDD, VSS);
    b0 = high(V(TRIM0, VSS), half, vswing);
    b1 = high(V(TRIM1, VSS), half, vswing);
    b2 = high(V(TRIM2, VSS), half, vswing);
    b3 = high(V(TRIM3, VSS), half, vswing);
    b4 = high(V(TRIM4, VSS), half, vswing);
    t0 = high(V(TM0, VSS), half, vswing);
    t1 = high(V(TM1, VSS), half, vswing);
    sel01 = (1 - t1) * t0;
    sel10 = t1 * (1 - t0);
    sel11 = t1 * t0;
    en = 1 - sel11;
    // R3 at this output code over R3 at the mid code: bits 0..4 are 0 at mid code, bit 5 is 1
    oscale = 1 + ow0 * high(V(OTRIM0, VSS), half, vswing) + ow1 * high(V(OTRIM1, VSS), half, vswing)
             + ow2 * high(V(OTRIM2, VSS), half, vswing) + ow3 * high(V(OTRIM3, VSS), half, vswing)
             + ow4 * high(V(OTRIM4, VSS), half, vswing) + ow5 * (high(V(OTRIM5, VSS), half, vswing) - 1);
    chop = high(V(CHOP, VSS), half, vswing);

    // resistors
    rr1 = r1 * (1 + r1tc1 * dtemp + r1tc2 * dtemp * dtemp)
          - (b0 * dr0 + b1 * dr1 + b2 * dr2 + b3 * dr3 + b4 * dr4) * (1 + drtc1 * dtemp + drtc2 * dtemp * dtemp);
    rr2 = r2 * (1 + r2tc1 * dtemp + r2tc2 * dtemp * dtemp);
    rr3 = r3 * (1 + r3tc1 * dtemp + r3tc2 * dtemp * dtemp);
    rout = rr3 * oscale;

    // core: the loop holds node B delta under node A
    is = is0 * pow(temp / (tnom + `P_CELSIUS0), xti / nf) * exp(eg / (nf * vt) * (temp / (tnom + `P_CELSIUS0) - 1));
    delta = vos / ktap + etap * nf * vt * ln(1e-6 / is);
    iptat = (nd * (1 + ndtc * dtemp + ndtc2 * dtemp * dtemp) * vt * ln(na) - delta) / rr1;
    ie1 = iptat - delta / rr2;
    vbe = nf * vt * ln(ie1 / is);
    ileg = vbe / rr2 + ie1;

    // replica node: its leg into a unit pnp and a copy of R2
    ier = mr * ileg - vbe / rr2;
    vber = nf * vt * ln(ier * nrep / is);
    ier = mr * ileg - vber / rr2;
    vber = nf * vt * ln(ier * nrep / is);

    // correction current above the knee, off in mode 11
    vptat = vp0 * (temp / (tnom + `P_CELSIUS0)) * (1 + vptc * dtemp + vptc2 * dtemp * dtemp);
    inl = en * ginl * wknee * ln(1 + exp((vptat - vknee) / wknee));

    // the die's mismatch, its input pair's share turned over by the chopper
    ratio = temp / (tnom + `P_CELSIUS0);
    shape = ratio * ln(ratio) - (ratio - 1);
    edie = ea + eb * dtemp + ec * shape + (1 - 2 * chop) * (pa + pb * dtemp + pc * shape);

    // VREF: the leg current and INL into R3, the die's error, all scaled by the output trim
    vopen = oscale * (rr3 * (m3 * (1 + m3tc1 * dtemp + m3tc2 * dtemp * dtemp) * ileg + inl) + edie)
            + kline * (V(VDD, VSS) - vdd0);
    I(VREF, VSS) <+ (V(VREF, VSS) - vopen) / rout;

    // TPIN: one source through its switch, else open
    I(VREF, TPIN) <+ sel11 * V(VREF, TPIN) / ron;
    I(TPIN, VSS) <+ sel01 * (V(TPIN, VSS) - vptat) / (rptat + ron);
    I(TPIN, VSS) <+ sel10 * (V(TPIN, VSS) - vber) / (1 / (ier / (nf * vt) + 1 / rr2) + ron);
    I(TPIN, VSS) <+ goff * V(TPIN, VSS);
  end
endmodule
