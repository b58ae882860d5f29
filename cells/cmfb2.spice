* Output CM loop of the second OTA, driving the loads' n-well
.subckt cmfb2 outp outn nwell ibias vdd vss

* bias diode
xdiode ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1

* output sense, 1 M a side, lifted by 3.5 M from VDD
* The sense sits at 7/8 of the output CM plus VDD/8, which is 9/16 VDD at mid-supply.
xsensep outp sense vss rhigh w=0.5u l=338u b=0
xsensen outn sense vss rhigh w=0.5u l=338u b=0
xsenselift vdd sense vss rhigh w=0.5u l=1184u b=0
xbypassp outp sense cap_cmim w=8.1u l=8.1u
xbypassn outn sense cap_cmim w=8.1u l=8.1u

* reference, 9/16 VDD
xreftop vdd ref vss rhigh w=0.5u l=1184u b=0
xrefbottom ref vss vss rhigh w=0.5u l=1522u b=0

* error amplifier, 4 uA, pair in weak inversion for the most gain into R
xtail etail ibias vss vss sg13_lv_nmos w=32u l=2u ng=4
xwellside nwell ref etail vss sg13_lv_nmos w=64u l=2u ng=8
xsenseside vdd sense etail vss sg13_lv_nmos w=64u l=2u ng=8

* well branch
* R sets the deepest drop, (Ie - Ic) R, to 0.33 V at the high-resistor corner.
* The source beside it runs in weak inversion because its VSD is only the drop.
xrwell vdd nwell vss rppd w=1u l=387u b=0
xcsink pbias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1
xcdiode pbias pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xcsource nwell pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* wire loads
xwsense sense vss cparasitic c=10f
xwref ref vss cparasitic c=10f
xwwell nwell vss cparasitic c=20f
.ends cmfb2
