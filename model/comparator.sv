// Comparator at the sum node. It decides on the rising clock edge, and its
// SR latch is released by the hold chain, so q changes a delay after the
// edge that hardly depends on the overdrive. The delay is interpolated in
// log overdrive between the bench's points at 1, 10 and 100 mV and held at
// their ends.
module comparator;
  import arguments::*;

  real offset, hysteresis, delay_1mv, delay_10mv, delay_100mv;
  reg q;
  real delay;

  task setup;
    begin
      offset = value("cmp_offset_v");
      hysteresis = value("cmp_hysteresis_v");
      delay_1mv = value("cmp_delay_s");
      delay_10mv = value("cmp_delay_10mv_s");
      delay_100mv = value("cmp_delay_100mv_s");
      q = 1'b0;
      delay = delay_1mv;
    end
  endtask

  // Positive hysteresis favours the last decision: the threshold moves by
  // half of it away from the side that q is on.
  task decide(input real vin);
    real threshold, overdrive, decades;
    begin
      threshold = offset + (q ? -hysteresis : hysteresis) / 2.0;
      overdrive = vin - threshold;
      q = overdrive > 0.0;
      decades = overdrive == 0.0 ? -3.0 : $log10(overdrive < 0.0 ? -overdrive : overdrive);
      if (decades <= -3.0)
        delay = delay_1mv;
      else if (decades <= -2.0)
        delay = delay_1mv + (decades + 3.0) * (delay_10mv - delay_1mv);
      else if (decades <= -1.0)
        delay = delay_10mv + (decades + 2.0) * (delay_100mv - delay_10mv);
      else
        delay = delay_100mv;
    end
  endtask

endmodule
