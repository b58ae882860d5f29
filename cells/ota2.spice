* Second OTA, the first one scaled to an 8 uA tail
.subckt ota2 inp inn outp outn nwell ibias vdd vss

* bias diode and tail (8 uA)
xdiode ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1
xtail tail ibias vss vss sg13_lv_nmos w=64u l=2u ng=8

* input pair, same density as the first OTA
xinp outn inp tail vss sg13_lv_nmos w=14u l=2u ng=2
xinn outp inn tail vss sg13_lv_nmos w=14u l=2u ng=2

* load reference, own well at VDD (1 uA)
xrefsink pref ibias vss vss sg13_lv_nmos w=8u l=2u ng=1
xref pref pref vdd vdd sg13_lv_pmos w=4u l=6u ng=2

* current-source loads in the controlled well, 4 units of the reference finger
* The sum block's pull-ups feed about 0.6 uA into each output, so the loads stay
* near 33% of the tail to leave the well some drop to work with.
xloadp outp pref vdd nwell sg13_lv_pmos w=8u l=6u ng=4
xloadn outn pref vdd nwell sg13_lv_pmos w=8u l=6u ng=4

* cross-coupled pair, 0.25 uA
xcrossp outp outn cross vss sg13_lv_nmos w=1u l=2u ng=1
xcrossn outn outp cross vss sg13_lv_nmos w=1u l=2u ng=1
xcrosssink cross ibias vss vss sg13_lv_nmos w=2u l=2u ng=1

* wire loads
xwtail tail vss cparasitic c=5f
xwref pref vss cparasitic c=10f
xwwell nwell vss cparasitic c=10f
.ends ota2
