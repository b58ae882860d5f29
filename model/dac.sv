// NRZ DAC: two legs, dacp following q and dacn following qb, each switching
// between the rails. A rising leg crosses mid-supply dac_delay_rise_s after
// the q edge and a falling one dac_delay_fall_s after it, each as a linear
// ramp with the bench's 10-90% edge time. The driver's on-resistance is in
// series with Rdac and is taken by integ1.
module dac;
  import arguments::*;

  real vdd, delay_rise, delay_fall, ramp;
  reg q;

  // each leg: level before and after the edge, and its mid-supply crossing,
  // in seconds after the clock edge
  real p_from, p_to, p_cross, n_from, n_to, n_cross;
  real settled, level;

  task setup;
    real edge_time;
    begin
      vdd = value("vdd_v");
      delay_rise = value("dac_delay_rise_s");
      delay_fall = value("dac_delay_fall_s");
      edge_time = value("dac_edge_s");
      ramp = edge_time / 0.8;
      q = 1'b0;
      p_from = 0.0;
      p_to = 0.0;
      n_from = vdd;
      n_to = vdd;
      p_cross = 0.0;
      n_cross = 0.0;
      settled = 0.0;
      level = -vdd;
    end
  endtask

  // q from the comparator, changing delay after the clock edge
  task clock(input reg q_next, input real delay);
    begin
      p_from = p_to;
      n_from = n_to;
      settled = 0.0;
      if (q_next != q) begin
        p_to = q_next ? vdd : 0.0;
        n_to = q_next ? 0.0 : vdd;
        p_cross = delay + (q_next ? delay_rise : delay_fall);
        n_cross = delay + (q_next ? delay_fall : delay_rise);
        settled = (p_cross > n_cross ? p_cross : n_cross) + ramp / 2.0;
      end
      q = q_next;
      level = p_to - n_to;
    end
  endtask

  // time integral of a unit ramp that starts at start and lasts ramp
  function automatic real ramp_area(input real t, input real start);
    if (t <= start)
      return 0.0;
    else if (t >= start + ramp)
      return t - start - ramp / 2.0;
    else
      return (t - start) * (t - start) / (2.0 * ramp);
  endfunction

  function automatic real leg_area(input real from, input real to, input real middle,
                                   input real t0, input real t1);
    return from * (t1 - t0)
         + (to - from) * (ramp_area(t1, middle - ramp / 2.0) - ramp_area(t0, middle - ramp / 2.0));
  endfunction

  // dacp - dacn averaged from t0 to t1 after the clock edge
  function automatic real average(input real t0, input real t1);
    if (t0 >= settled)
      return level;
    return (leg_area(p_from, p_to, p_cross, t0, t1) - leg_area(n_from, n_to, n_cross, t0, t1))
         / (t1 - t0);
  endfunction

endmodule
