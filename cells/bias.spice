* Bias distribution from the 2 uA bench current
.subckt bias ibias iota1 iota2 icm1 icm2 vdd vss
* The bench sinks 2 uA from ibias. Every device is the same pMOS unit
* (w 1 u, l 4 u, about 1 uA each) so the mirror ratios are unit counts.
* Long L keeps the outputs stiff against the 0.1 to 0.3 V of VDS
* difference between the diode and the nMOS diodes they feed.

* diode, two units
Xmd1 ibias ibias vdd vdd sg13_lv_pmos w=1u l=4u
Xmd2 ibias ibias vdd vdd sg13_lv_pmos w=1u l=4u

* one unit into each block's nMOS diode
Xmota1 iota1 ibias vdd vdd sg13_lv_pmos w=1u l=4u
Xmota2 iota2 ibias vdd vdd sg13_lv_pmos w=1u l=4u
Xmcm1 icm1 ibias vdd vdd sg13_lv_pmos w=1u l=4u
Xmcm2 icm2 ibias vdd vdd sg13_lv_pmos w=1u l=4u

* gate line across the block, estimated
Xwire ibias vss cparasitic c=20f
.ends bias
