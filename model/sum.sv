// Passive sum of y1 and y2 at the comparator input, with its pole
module sum;
  import arguments::*;

  real k1, k2, tau, h, decay, lag;
  real out;

  task setup(input real step);
    begin
      k1 = value("sum_k1");
      k2 = value("sum_k2");
      tau = value("sum_tau_s");
      h = step;
      decay = tau > 0.0 ? $exp(-h / tau) : 0.0;
      lag = tau / h * (1.0 - decay);
      out = 0.0;
    end
  endtask

  // Exact for inputs that move linearly over the step
  task step(input real y1_start, input real y1_end, input real y2_start, input real y2_end);
    real start, finish;
    begin
      start = k1 * y1_start + k2 * y2_start;
      finish = k1 * y1_end + k2 * y2_end;
      out = finish + decay * (out - start) - lag * (finish - start);
    end
  endtask

endmodule
