* Ideal modulator of the spectrum floor bench
* The IP's resistor and capacitor values around ideal amplifiers, an ideal
* clocked comparator and an ideal NRZ DAC, with the transistor fixture's
* pins and clock. Bench only; the deck supplies vdd, inp_src, inn_src and
* the ibias current.

* input, 100 ohm a side
Rinp inp_src inp 100
Rinn inn_src inn 100

* clock, the transistor fixture's source without its driver
Vclk clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})

* a path for the bias current
Rbias ibias 0 100k

Xdut vdd 0 inp inn clk bit ideal_modulator

* The deck's .ic cannot move the outputs of ideal amplifiers, so the virtual
* grounds are held instead, which puts the outputs at mid-supply.
.ic v(xdut.vg1p)={vdd/2} v(xdut.vg1n)={vdd/2} v(xdut.vg2p)={vdd/2} v(xdut.vg2n)={vdd/2}

.subckt ideal_modulator vdd vss inp inn clk bit
Vmid mid vss {vdd/2}

* first integrator, Rdac crossed so that the DAC subtracts
Rinp inp vg1p 135k
Rinn inn vg1n 135k
Rdacp dacn vg1p 180k
Rdacn dacp vg1n 180k
C1p vg1p y1n 33p
C1n vg1n y1p 33p
E1p y1n mid vg1n vg1p 5e5
E1n y1p mid vg1p vg1n 5e5

* second integrator
R2p y1n vg2p 500k
R2n y1p vg2n 500k
C2p vg2p y2p 2p
C2n vg2n y2n 2p
E2p y2p mid vg2n vg2p 5e5
E2n y2n mid vg2p vg2n 5e5

* sum with its pull-ups
Rsum1p y1p sump 400k
Rsum2p y2p sump 233k
Rpusp vdd sump 233k
Rsum1n y1n sumn 400k
Rsum2n y2n sumn 233k
Rpusn vdd sumn 233k

* Comparator and DAC. The flop runs from an exact digital clock that crosses
* with clk, not from a threshold on clk. A threshold fires at the first time
* point past the crossing, which puts up to a time step of jitter on the DAC
* edges, and DAC jitter is not shaped. The XSPICE parts' 1 ns delays are
* kept and written out: the DAC edges are centred 2 ns after clk crosses
* mid-supply.
Vduty duty vss 0.5
Aclock duty clock clock_source
Esum sum vss sump sumn 1
Asum [sum] [decision] threshold
Aflop decision clock null null q qb flop
Adac [q qb q] [dacp dacn bit] levels
.model clock_source d_pwm(cntl_array=[0 1] dc_array=[0.5 0.5] frequency={1/tclk} init_phase=0
+ rise_delay=0.5n fall_delay=0.5n)
.model threshold adc_bridge(in_low=0 in_high=0 rise_delay=1n fall_delay=1n)
.model flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n)
.model levels dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends ideal_modulator
