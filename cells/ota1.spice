* First OTA, single-stage fully differential with the output CM set through the load well
.subckt ota1 inp inn outp outn nwell ibias vdd vss

* bias diode and tail (24 uA)
xdiode ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1
xtail tail ibias vss vss sg13_lv_nmos w=192u l=2u ng=24

* input pair
* W/L = 20 instead of deep weak inversion: this kit's lv nMOS needs only 0.18 V of VGS
* at ff 70 C, so a wider pair would leave no drain room when the output swings low
xinp outn inp tail vss sg13_lv_nmos w=40u l=2u ng=4
xinn outp inn tail vss sg13_lv_nmos w=40u l=2u ng=4

* load reference, own well at VDD (2 uA)
xrefsink pref ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
xref pref pref vdd vdd sg13_lv_pmos w=4u l=6u ng=2

* current-source loads in the controlled well, 9 units of the reference finger
xloadp outp pref vdd nwell sg13_lv_pmos w=18u l=6u ng=9
xloadn outn pref vdd nwell sg13_lv_pmos w=18u l=6u ng=9

* cross-coupled pair, 1 uA
* Its negative conductance (about 10 uS) cancels most of the pair's own gds, which is
* near 9 uS at 13 uA in this kit at any length; without it the gain is near 27 dB.
xcrossp outp outn cross vss sg13_lv_nmos w=2u l=2u ng=1
xcrossn outn outp cross vss sg13_lv_nmos w=2u l=2u ng=1
xcrosssink cross ibias vss vss sg13_lv_nmos w=8u l=2u ng=1

* wire loads
xwtail tail vss cparasitic c=5f
xwref pref vss cparasitic c=10f
xwwell nwell vss cparasitic c=20f
.ends ota1
