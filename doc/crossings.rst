Crossings of the ranges
=======================

The rows of the specification judge each block at the three process
corners, with the supply and temperature ends where the row asks for them.
The passives follow the transistors there (ss with wcs resistors and
capacitors, ff with bcs), and the DC transient, the start-up and the
comparator and DAC benches run at each corner's own supply and temperature
only. So we ran each block's shortest bench, the start-up bench and the DC
transient once more at the crossings that the ranges allow and the corners
leave out:

============  ===========  ==========  ===========  ===================
Crossing      Transistors  Passives    Temperature  Supply
============  ===========  ==========  ===========  ===================
ss_hot        ss           wcs         70 C         1.08 V and 1.32 V
ff_hot_low    ff           bcs         70 C         1.08 V
ff_cold_low   ff           bcs         0 C          1.08 V
ss_bcs        ss           bcs         0 and 70 C   1.08 V
ff_wcs        ff           wcs         70 C         1.32 V
============  ===========  ==========  ===========  ===================

The runs are outside CI::

    make crossings JOBS=3

which runs, for each crossing, ``signoff sim benches/crossings.toml`` with
the benches ota1_ac, ota1_swing, ota2_ac, cm_loop, cm_op, noise, comparator
and dac, then tran at +/-0.5 FS and startup, each in its own folder under
``build/crossings/``, and logs to ``build/crossings/crossings.log``.
``benches/crossings.toml`` includes the modulator's configuration and adds
the corners ss_bcs and ff_wcs. ota1, cmfb1 and integ1_rc are simulated as
extracted from their layouts, the other blocks as schematics. The tone bench
was not run at the crossings.

Results
-------

Each figure is the worst of the crossing's runs, from the run of the
design as committed with this document. The limits are the rows' own.

===========================  ========  ========  ==========  ===========  ========  ========
Row (limit)                  ss_hot    ff_hot    ff_cold     ss_bcs       ff_wcs    Margin
                                       _low      _low                             at worst
===========================  ========  ========  ==========  ===========  ========  ========
ota1_gain (>= 30 dB)         33.67     33.44     35.43       34.50        32.64     2.64 dB
ota1_gbw (>= 13 MHz)         16.05     17.44     20.69       16.32        17.85     23%
ota1_pm (>= 55 deg)          71.9      74.1      71.2        73.4         70.0      15.0 deg
ota1_compression (<= 1 dB)   0.143     0.726     0.114       0.138        0.632     27%
ota2_gain (>= 30 dB)         33.90     34.27     37.02       35.04        33.11     3.11 dB
ota2_pm (>= 45 deg)          87.5      87.6      86.7        87.3         86.9      41.7 deg
cm1_pm (>= 45 deg)           68.3      64.2      59.2        65.8         60.2      14.2 deg
cm2_pm (>= 45 deg)           87.0      90.4      85.6        89.3         77.3      32.3 deg
cm1_gain (>= 30)             1701      1330      1917        1082         2342      x 36
cm2_gain (>= 30)             1241      812       1219        544          1804      x 18
ota1_well_limit (<= 350 mV)  291.8     237.7     228.9       227.8        303.5     13%
ota2_well_limit (<= 350 mV)  290.8     236.6     227.7       226.8        302.4     14%
noise (<= 25 uVrms)          21.86     19.94     17.19       20.60        21.18     13%
density_error (<= 2 %FS)     0.218     0.085     0.085       0.109        0.182     89%
ota1_cm (<= 30 mV)           0.11      0.11      0.04        0.12         0.04      99%
ota2_cm (<= 30 mV)           0.31      0.03      0.01        0.10         0.04      99%
ota1_tail (>= 0 mV)          108.2     165.9     156.1       97.2         262.6     97 mV
ota2_tail (>= 0 mV)          43.0      136.7     136.0       79.8         200.5     43 mV
dac_timing (<= 50 ps)        7.11      8.87      4.67        9.87         6.23      80%
ota1_startup (<= 10 us)      0.98      0.61      0.53        1.03         0.90      90%
ota2_startup (<= 10 us)      2.68      1.05      1.54        2.77         1.13      72%
ota1_well_startup (<= 350)   281.4     249.8     230.8       215.8        299.2     15%
ota2_well_startup (<= 350)   191.3     178.9     143.4       165.9        233.4     33%
===========================  ========  ========  ==========  ===========  ========  ========

Every row is met at every crossing. Five margins fall short of the 20%
(3 dB, 10 degrees) that we aim for. Four are at ff transistors with wcs
passives, 70 C, 1.32 V: OTA1's gain (2.64 dB, with the rhigh loads of the
cross pair at their highest), the wells' drop with the error amplifier at
its limit (13% and 14%, set by the wcs rppd well resistor) and OTA1's well
peak at power-up (15%). The fifth is the noise (13%), at ss, 70 C, 1.08 V,
the ss corner's own end. They stand as figures, not as misses. ota2_tail
keeps 43 mV at ss, 70 C, 1.08 V with the input at +0.5 FS, the lowest drain
margin of the table.

The benches without rows give, at the worst crossing:

==================================  ==================  ========================
Figure                              Worst               Where
==================================  ==================  ========================
Analog power (the row is at tt)     107.3 uW            ff_wcs, 1.32 V
Comparator clock to q, 1 mV         12.2 ns             ss_hot, 1.08 V
Comparator kickback at T/4          0.31 mV             ff_wcs
DAC driver on-resistance            692 ohm             ss_hot and ss_bcs, 70 C
==================================  ==================  ========================

The specification's power limit of 95 uW holds at the typical corner and
1.2 V, where the tran row judges it. At 1.32 V and 70 C the modulator
draws 99.0 uW with ss transistors and 107.3 uW with ff transistors and wcs
passives, which is what a 10% higher supply, the faster devices and the
hot leakage make of it. The loop delay stays under 0.04 T at every crossing.

The comparator bench at ff_hot_low (ff, 70 C, 1.08 V) stopped with
"timestep too small" about 9 ns after a rising clock edge, as the hold
delay ends (``doc/failures/hold-release-timestep.rst``). Its figures come
from the same deck with a 0.5 ns largest step: clock to q 9.95 ns,
kickback 0.048 mV, 0.75 uA, no offset or hysteresis at the 1 mV
resolution of its ramp.

All figures of this page are of the comparator before its local nets
carried wire loads. With them, the comparator bench alone at ff, 70 C,
1.08 V runs through at its own step and gives clock to q 10.52 ns
(``signoff sim signoff/dialoop.toml comparator --corner ff --at temp=70
--at vdd=1.08``); ``make crossings`` has not been run again.

The DC transient at ff_wcs first timed out under the load of the other
runs and was run again alone with ``signoff sim benches/crossings.toml tran
--corner ff_wcs --at temp=70 --at vdd=1.32 --at vin_fs=0.5,-0.5``, with
``patience = 3`` in ``benches/crossings.toml``.
