* Modulator fixture of the transient benches
* The deck supplies vdd, vbench, inp_src, inn_src and the ibias current.
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/dialoop.spice

* A 1 T shunt from every node to ground and a gmin of 10 pS keep ngspice
* from stopping with "timestep too small" at a clock edge, which runs met at
* nodes with a bench source on them (clk_a, clk_b, inp, ibias). Each adds
* about 1 pA a node or junction.
.options rshunt=1e12 gmin=1e-11

* input, 100 ohm a side, with the pad and wire load of each pin
* With only 20 fF on inp, 2 ps behind the source, long runs stopped with
* "timestep too small" there once the zero resistors went in beside C1.
Rinp inp_src inp 100
Rinn inn_src inn 100
Cpadp inp 0 1p
Cpadn inn 0 1p

* pad load of the bias pin, as on the input pins
Cpadb ibias 0 1p

* clock: 1 ns edges through 1 k into a two-inverter driver
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk_a 1k
Xclkp1 clk_b clk_a vbench vbench sg13_lv_pmos w=1u l=0.13u
Xclkn1 clk_b clk_a 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xclkp2 clk clk_b vbench vbench sg13_lv_pmos w=2u l=0.13u
Xclkn2 clk clk_b 0 0 sg13_lv_nmos w=1u l=0.13u

* Pad and wire load of the clock input. With only the driver's gates on clk_a
* (a few fF, a few ps with Rclk) a tone run of an earlier cut stopped there
* with "timestep too small" after 5,445 clocks.
Cpad clk_a 0 0.5p

Xdut vdd 0 inp inn clk ibias bit dialoop

* decimator input flip-flop, its D pin
Xloadp bit_load bit vbench vbench sg13_lv_pmos w=1u l=0.13u
Xloadn bit_load bit 0 0 sg13_lv_nmos w=0.5u l=0.13u

* Copy of OTA1's tail at the tail's own gate and drain voltages, measurement only.
* The extracted OTA1 names its devices afresh, so the benches read VDSAT here.
Btail1g tail1g 0 v=v(xdut.iota1)
Btail1d tail1d 0 v=v(xdut.xinteg1.xota.tail)
Xtail1 tail1d tail1g 0 0 sg13_lv_nmos w=192u l=2u ng=24

* output CM probes, measurement only
Bcm1 cm1 0 v=(v(xdut.y1p)+v(xdut.y1n))/2
Bcm2 cm2 0 v=(v(xdut.y2p)+v(xdut.y2n))/2
