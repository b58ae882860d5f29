// First integrator: Rin and Rdac into OTA1's virtual ground, C1 behind its
// zero resistor from the output back to that node. All quantities are
// differential and in integ1's own orientation, out = outp - outn and
// vg = vgp - vgn, so out falls as the input rises. OTA1 is a
// transconductance gm into its output capacitance and the conductance of
// its loads, whose incremental gain follows the swing bench.
module integ1;
  import arguments::*;

  real rsrc, rin, rdac, ron, rpd, rzero, c1, cvg;
  real gain, gm, co, peak, gain_up, gain_down, swing;
  real h;

  // state: virtual ground, voltage across C1, output
  real vg, vc, out;

  real g_in, g_dac, g_pd, g_c1, g_out;
  real a11, a12, a21, cvg_h, co_h, charge;
  real b_lin, b_quad, b_clip, d_lin, d_quad, d_clip;
  real c_lin, c_quad, c_clip;

  // Output conductance over its value at rest, a polynomial in y1 = -out.
  // Its reciprocal is OTA1's incremental gain relative to a1_gain.
  function automatic real relative_conductance(input real y1);
    real y2;
    y2 = y1 * y1;
    return 1.0 + c_lin * y1 + c_quad * y2 + c_clip * y2 * y2 * y2 * y2;
  endfunction

  task setup(input real step);
    real m, y;
    integer k;
    begin
      rsrc = value("rsrc_ohm");
      rin = value("rin_ohm");
      rdac = value("rdac_ohm");
      ron = value("dac_ron_ohm");
      rpd = value("rpd1_ohm");
      rzero = value("rzero1_ohm");
      c1 = value("c1_f");
      cvg = value("cvg1_f");
      gain = value("a1_gain");
      gm = value("gm1_s");
      co = value("co1_f");
      peak = value("ota1_peak_v");
      gain_up = value("ota1_gain_up");
      gain_down = value("ota1_gain_down");
      swing = value("ota1_swing_v");
      h = step;

      g_in = 1.0 / (rsrc + rin);
      g_dac = 1.0 / (rdac + ron);
      g_pd = 1.0 / rpd;
      g_out = gm / gain;

      // C1 as its backward-Euler companion, a conductance C1/h, in series
      // with the zero resistor
      g_c1 = 1.0 / (rzero + h / c1);

      // fixed entries of the step's two node equations
      cvg_h = cvg / h;
      co_h = co / h;
      charge = h / c1 * g_c1;
      a11 = cvg_h + g_in + g_dac + g_pd + g_c1;
      a12 = -g_c1;
      a21 = gm - g_c1;

      // Gain shape: the measured ratios at +/-peak, and the even part
      // doubling the conductance (gain down 6 dB) at +/-swing.
      if (swing <= peak)
        $fatal(1, "model: ota1_swing_v %g must exceed ota1_peak_v %g", swing, peak);
      c_lin = (1.0 / gain_up - 1.0 / gain_down) / (2.0 * peak);
      m = (1.0 / gain_up + 1.0 / gain_down) / 2.0 - 1.0;
      c_clip = (m - peak * peak / (swing * swing))
             / (peak ** 8 - peak * peak * swing ** 6);
      c_quad = (1.0 - c_clip * swing ** 8) / (swing * swing);
      if (c_clip < 0.0)
        $fatal(1, "model: OTA1 loses more gain at ota1_peak_v than a quadratic that falls 6 dB at ota1_swing_v");
      b_lin = g_out * c_lin;
      b_quad = g_out * c_quad;
      b_clip = g_out * c_clip;
      d_lin = b_lin / 2.0;
      d_quad = 2.0 * b_quad / 3.0;
      d_clip = 8.0 * b_clip / 9.0;
      for (k = -200; k <= 200; k = k + 1) begin
        y = 2.0 * swing * k / 200.0;
        if (relative_conductance(y) <= 0.05)
          $fatal(1, "model: OTA1's gain shape turns over at y1 = %g V", y);
      end

      vg = 0.0;
      vc = 0.0;
      out = 0.0;
    end
  endtask

  // One step of h with the input and DAC voltages averaged over it, of
  //   cvg dvg/dt = (vin - vg)/(rsrc + rin) - (dac + vg)/(rdac + ron) - vg/rpd + i1
  //   c1 dvc/dt = i1, with i1 = (out - vc - vg)/rzero
  //   co dout/dt = -gm vg - i(out) - i1
  // Backward Euler, with the loads' current i(out) linearised at the start
  // of the step: i(out0) + g(out0) (out - out0).
  task step(input real vin, input real dac);
    real y1, y2, y8, g_load, a22, r1, r2, det, vg_next, out_next;
    begin
      y1 = -out;
      y2 = y1 * y1;
      y8 = y2 * y2 * y2 * y2;
      g_load = g_out + b_lin * y1 + b_quad * y2 + b_clip * y8;

      // virtual ground: Rin, Rdac (crossed, so the DAC subtracts), pull-down, C1 path
      r1 = cvg_h * vg + g_in * vin - g_dac * dac - g_c1 * vc;

      // output: OTA1 drives -gm vg into its capacitance, its loads and C1.
      // g(out0) out0 - i(out0) reduces to the bracket below.
      a22 = co_h + g_c1 + g_load;
      r2 = co_h * out + g_c1 * vc - y1 * (d_lin * y1 + d_quad * y2 + d_clip * y8);

      det = a11 * a22 - a12 * a21;
      vg_next = (r1 * a22 - a12 * r2) / det;
      out_next = (a11 * r2 - a21 * r1) / det;
      vc = vc + charge * (out_next - vg_next - vc);
      vg = vg_next;
      out = out_next;
    end
  endtask

endmodule
