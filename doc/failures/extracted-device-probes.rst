Device probes on an extracted OTA1
==================================

With OTA1's layout key set, ota1_ac stopped at every end with "no such device
or model name n.xint1.xota.xtail.nsg13_lv_nmos". The benches read the tail's
VDSAT, and noise the pair currents, from devices by their schematic names,
but the extracted netlist names its 100 or so fingers X0, X1 and so on. The
tran, startup and tone benches read the tail the same way.

The integrator fixtures (benches/integrators.spice and benches/modulator.spice)
now hold a copy of the tail at the tail's own gate and drain voltages, fed by
behavioural sources that only sense those nodes, and the benches read its
VDSAT (@n.xtail1.nsg13_lv_nmos[vdss]). The noise bench copies the pair in the
same way. On the schematic the copy gives the same margin as the tail itself
(141.58 mV both at tt, 70 C, 1.08 V). In a mismatch run the copy draws its
own offset, which moves VDSAT by well under 1 mV for a 192 um by 2 um device.
