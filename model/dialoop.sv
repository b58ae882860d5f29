// Modulator top, wired as cells/dialoop.spice: integ1's outputs and integ2's
// inputs are crossed, so y1 = -integ1.out rises with u - v and y2 integrates
// y1. The comparator compares the sum node with its threshold at each rising
// clock edge, and the DAC follows q. With force_q at 0 or 1 the loop is
// opened after the comparator and the DAC takes force_q instead.
module dialoop;
  import arguments::*;

  integ1 integ1();
  integ2 integ2();
  sum sum();
  comparator comparator();
  dac dac();

  real period, h;
  integer substeps;
  real y1, y2, vsum;

  task setup(input integer steps);
    real delay;
    begin
      period = value("tclk_s");
      substeps = steps;
      h = period / substeps;
      integ1.setup(h);
      integ2.setup(h);
      sum.setup(h);
      comparator.setup;
      dac.setup;
      // Every DAC edge must end within its own clock, because dac.clock
      // starts each clock from settled legs.
      delay = comparator.delay_1mv;
      if (comparator.delay_10mv > delay)
        delay = comparator.delay_10mv;
      if (comparator.delay_100mv > delay)
        delay = comparator.delay_100mv;
      delay = delay + dac.ramp / 2.0
            + (dac.delay_rise > dac.delay_fall ? dac.delay_rise : dac.delay_fall);
      if (delay >= period / 2.0)
        $fatal(1, "model: the loop delay of %g s must stay within half a clock", delay);
      y1 = 0.0;
      y2 = 0.0;
      vsum = 0.0;
    end
  endtask

  // rising clock edge; force_q below 0 keeps the loop closed
  task clock_edge(input integer force_q);
    begin
      comparator.decide(vsum);
      if (force_q >= 0)
        comparator.q = force_q[0];
      dac.clock(comparator.q, comparator.delay);
    end
  endtask

  // sub-step k of the clock, with the differential input averaged over it
  task substep(input integer k, input real vin);
    real y1_next, y2_next;
    begin
      if (k * h >= dac.settled)
        integ1.step(vin, dac.level);
      else
        integ1.step(vin, dac.average(k * h, (k + 1) * h));
      y1_next = -integ1.out;
      integ2.step(-(y1 + y1_next) / 2.0);
      y2_next = integ2.out;
      sum.step(y1, y1_next, y2, y2_next);
      y1 = y1_next;
      y2 = y2_next;
      vsum = sum.out;
    end
  endtask

endmodule
