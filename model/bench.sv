// Testbench of the model. In loop mode it drives the modulator with a DC
// level and up to two tones (as fractions of full scale, 0.75 VDD peak
// differential) plus the input-referred noise, and writes one bit a clock.
// In pulse mode it opens the loop after the comparator and writes the sum
// node's response to one clock of DAC pulse, as the difference of two
// copies of the loop filter, one with the pulse and one without. In
// integrator mode it gives the same pulse and writes y1 at every sub-step.
module bench;
  import arguments::*;

  dialoop dut();
  dialoop reference();

  localparam real pi = 3.141592653589793;

  string mode, path;
  integer substeps, clocks, seed, noise, file, n, k;
  real h, full_scale, sigma, level, amplitude1, frequency1, amplitude2, frequency2;
  real vin, phase, step1, step2, y1_peak, y2_peak, pulse_start;

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  initial begin
    mode = text("mode");
    substeps = count("substeps");
    clocks = count("clocks");
    path = text("out");
    dut.setup(substeps);
    h = dut.h;
    // Full scale is 0.75 VDD, from 3 units of Rin to 4 of Rdac, as the
    // transistor benches set their inputs. The measured resistors then show
    // up as gain error.
    full_scale = 0.75 * value("vdd_v");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "model: cannot write %s", path);

    if (mode == "loop") begin
      level = value("dc");
      amplitude1 = value("amplitude1");
      frequency1 = value("frequency1");
      amplitude2 = value("amplitude2");
      frequency2 = value("frequency2");
      noise = count("noise");
      seed = count("seed");

      // White noise held for one step has a one-sided density of 2 sigma^2 h
      sigma = value("noise_vin_vrms") / $sqrt(2.0 * h * value("noise_band_hz"));

      step1 = 2.0 * pi * frequency1 * h;
      step2 = 2.0 * pi * frequency2 * h;
      y1_peak = 0.0;
      y2_peak = 0.0;
      for (n = 0; n < clocks; n = n + 1) begin
        dut.clock_edge(-1);
        $fwrite(file, "%0d\n", dut.comparator.q);
        for (k = 0; k < substeps; k = k + 1) begin
          phase = n * substeps + k + 0.5;
          vin = level + amplitude1 * $sin(step1 * phase);
          if (amplitude2 != 0.0)
            vin = vin + amplitude2 * $sin(step2 * phase);
          vin = full_scale * vin;
          if (noise != 0)
            vin = vin + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
          dut.substep(k, vin);
        end
        if (magnitude(dut.y1) > y1_peak)
          y1_peak = magnitude(dut.y1);
        if (magnitude(dut.y2) > y2_peak)
          y2_peak = magnitude(dut.y2);
      end
      $display("noise_sigma_v = %.6g", noise != 0 ? sigma : 0.0);
      $display("y1_peak_v = %.6g", y1_peak);
      $display("y2_peak_v = %.6g", y2_peak);
    end

    else if (mode == "pulse") begin
      // The input cancels the DAC current with q low, so the reference stays at rest.
      reference.setup(substeps);
      vin = -value("vdd_v") * (value("rsrc_ohm") + value("rin_ohm"))
          / (value("rdac_ohm") + value("dac_ron_ohm"));
      for (n = 0; n < clocks; n = n + 1) begin
        if (n >= 2)
          $fwrite(file, "%0d %.12e\n", n - 1, -(dut.vsum - reference.vsum) / 2.0);
        dut.clock_edge(n == 1 ? 1 : 0);
        reference.clock_edge(0);
        for (k = 0; k < substeps; k = k + 1) begin
          dut.substep(k, vin);
          reference.substep(k, vin);
        end
      end
    end

    else if (mode == "integrator") begin
      // Same pulse, y1 at every sub-step, timed from the q edge that starts it
      reference.setup(substeps);
      vin = -value("vdd_v") * (value("rsrc_ohm") + value("rin_ohm"))
          / (value("rdac_ohm") + value("dac_ron_ohm"));
      for (n = 0; n < clocks; n = n + 1) begin
        dut.clock_edge(n == 1 ? 1 : 0);
        reference.clock_edge(0);
        if (n == 1)
          pulse_start = n * dut.period + dut.comparator.delay;
        for (k = 0; k < substeps; k = k + 1) begin
          dut.substep(k, vin);
          reference.substep(k, vin);
          if (n >= 1)
            $fwrite(file, "%.12e %.12e\n", n * dut.period + (k + 1) * h - pulse_start,
                    (dut.y1 - reference.y1) / 2.0);
        end
      end
    end

    else
      $fatal(1, "model: unknown mode '%s'", mode);

    $fclose(file);
    $display("model: done");
    $finish;
  end

endmodule
