Virtual-ground lift and the pair's drain room
=============================================

The plan lifted both integrators' virtual grounds to 0.56 VDD so that the
tail of each nMOS pair keeps its saturation voltage at ss, 1.08 V, 0 C. The
first operating points showed that the kit's lv nMOS needs far less gate
drive than the plan assumed. At 12 uA a side a W/L = 100 pair needs 0.29 V
of VGS at ss, 0 C, and only 0.18 V at ff, 70 C, with its source lifted. With
the lift, the pair's source at ff, 1.32 V, 70 C sits at 0.55 V. That is above
the lowest OTA1 output for y1 at -6 dBFS (about 0.54 V), so the pair would
leave saturation on every swing.

We removed the lift and set the virtual grounds slightly low instead, at
0.46 VDD, with 900 k rppd pull-downs in integ1 and 5.9 M rhigh pull-downs in
integ2. We also narrowed the pair to W/L = 20 (40/2 um), which raises VGS
by about 60 mV at every corner. The tail then keeps 90 mV above its VDSAT at
ss, 0 C, and the pair's source at ff, 70 C moves down by about 80 mV. The
bench inductors' series sources follow the lower level. The pull-downs add
Rin/Rpd = 0.15 to the noise gain, which is less than the 0.24 of the planned
pull-ups.
