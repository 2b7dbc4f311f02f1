// behavioural reference at the trim temperature, the equations of model/vref.va
// parameters: the model bench's tt fit (benches/model.py, vref_model.json at tt)
module vref_model #(
  parameter real is0   = 5.5993e-18,
  parameter real nf    = 1.0141,
  parameter real na    = 8.0,
  parameter real nd    = 1.011877,
  parameter real r1    = 56602.1,
  parameter real dr0   = 159.669,
  parameter real dr1   = 318.489,
  parameter real dr2   = 624.859,
  parameter real dr3   = 1249.868,
  parameter real dr4   = 2493.292,
  parameter real r2    = 516466.6,
  parameter real r3    = 323463.0,
  parameter real m3    = 0.999962,
  parameter real mr    = 0.978318,
  parameter real vos   = -4.947e-6,
  parameter real etap  = 0.0,
  parameter real ktap  = 0.75,
  parameter real vp0   = 0.343609,
  parameter real rptat = 96337.9,
  parameter real vknee = 0.379840,
  parameter real wknee = 0.0121988,
  parameter real ginl  = 2.13403e-7,
  parameter real ron   = 4666.4,
  // conditions
  parameter real t     = 300.15,
  parameter real rtest = 100e6,
  // process shifts of R1 and R2
  parameter real r1_scale = 1.0,
  parameter real r2_scale = 1.0
) (
  input  logic [4:0] trim,
  input  logic [1:0] tm,
  output real        vref,
  output real        tpin
);

  localparam real K = 1.380649e-23;
  localparam real Q = 1.602176634e-19;

  real vt, rr1, rr2, delta, iptat, ie1, vbe, ileg, ier, vber, rber, inl, en, vopen;

  always @* begin
    vt = K * t / Q;

    // resistors at the trim temperature
    rr1 = r1 * r1_scale - (trim[0] * dr0 + trim[1] * dr1 + trim[2] * dr2 + trim[3] * dr3 + trim[4] * dr4);
    rr2 = r2 * r2_scale;

    // core
    delta = vos / ktap + etap * nf * vt * $ln(1e-6 / is0);
    iptat = (nd * vt * $ln(na) - delta) / rr1;
    ie1 = iptat - delta / rr2;
    vbe = nf * vt * $ln(ie1 / is0);
    ileg = vbe / rr2 + ie1;

    // replica node
    ier = mr * ileg - vbe / rr2;
    vber = nf * vt * $ln(ier / is0);
    ier = mr * ileg - vber / rr2;
    vber = nf * vt * $ln(ier / is0);
    rber = 1.0 / (ier / (nf * vt) + 1.0 / rr2);

    // correction, off in mode 11
    en = (tm == 2'b11) ? 0.0 : 1.0;
    inl = en * ginl * wknee * $ln(1.0 + $exp((vp0 - vknee) / wknee));
    vopen = r3 * (m3 * ileg + inl);

    if ((^{trim, tm}) === 1'bx) begin
      // unknown pins: no voltage
      vref = $bitstoreal(64'h7ff8_0000_0000_0000);
      tpin = vref;
    end else begin
      case (tm)
        2'b00: begin vref = vopen; tpin = 0.0; end  // open, the tester's load pulls it down
        2'b01: begin vref = vopen; tpin = vp0 * rtest / (rtest + rptat + ron); end
        2'b10: begin vref = vopen; tpin = vber * rtest / (rtest + rber + ron); end
        default: begin
          // the tester loads VREF through the switch
          vref = vopen * (rtest + ron) / (rtest + r3 + ron);
          tpin = vopen * rtest / (rtest + r3 + ron);
        end
      endcase
    end
  end

endmodule
