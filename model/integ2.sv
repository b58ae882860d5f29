// Second integrator: R2 into OTA2's virtual ground, C2 back from the output.
// Differential and in integ2's own orientation, out = outp - outn. OTA2 is
// a voltage amplifier with one pole, tau dout/dt = -a2 vg - f(out), where
// f(out) = out below the swing and bends so that the gain has fallen 6 dB
// at ota2_swing_v.
module integ2;
  import arguments::*;

  real r2, rpd, c2, gain, gbw, swing;
  real h, tau, c_clip, a11, a12, a21, c2_h, tau_h, bend;

  // state: virtual ground, voltage across C2 (out - vg), output
  real vg, vc, out;

  task setup(input real step);
    begin
      r2 = value("r2_ohm");
      rpd = value("rpd2_ohm");
      c2 = value("c2_f");
      gain = value("a2_gain");
      gbw = value("gbw2_hz");
      swing = value("ota2_swing_v");
      h = step;
      tau = gain / (2.0 * 3.141592653589793 * gbw);
      c_clip = 1.0 / swing ** 8;
      c2_h = c2 / h;
      tau_h = tau / h;
      bend = 8.0 * c_clip / 9.0;
      a11 = 1.0 / r2 + 1.0 / rpd + c2_h;
      a12 = -c2_h;
      a21 = gain;
      vg = 0.0;
      vc = 0.0;
      out = 0.0;
    end
  endtask

  // One step of h with the input averaged over it, of
  //   0 = (vin - vg)/r2 - vg/rpd + c2 d(out - vg)/dt
  //   tau dout/dt = -gain vg - f(out)
  // Backward Euler, with f linearised at the start of the step.
  task step(input real vin);
    real y2, y8, a22, r1, r3, det, vg_next, out_next;
    begin
      y2 = out * out;
      y8 = y2 * y2 * y2 * y2;

      // virtual ground: R2, pull-down, C2 as its companion C2/h
      r1 = vin / r2 - c2_h * vc;

      // OTA2; f'(out0) out0 - f(out0) is the last term
      a22 = tau_h + 1.0 + c_clip * y8;
      r3 = tau_h * out + bend * y8 * out;

      det = a11 * a22 - a12 * a21;
      vg_next = (r1 * a22 - a12 * r3) / det;
      out_next = (a11 * r3 - a21 * r1) / det;
      vc = out_next - vg_next;
      vg = vg_next;
      out = out_next;
    end
  endtask

endmodule
