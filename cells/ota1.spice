* First OTA, single-stage fully differential with the output CM set through the load well
.subckt ota1 inp inn outp outn nwell ibias vdd vss

* bias diode and tail (24 uA)
xdiode ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1
xtail tail ibias vss vss sg13_lv_nmos w=192u l=2u ng=24

* input pair
* W/L = 20 keeps VGS at ff, 70 C high enough for drain room at the y1 peaks. L = 3 um
* takes some gds off the 2 um pair, and the 180 um2 gate keeps flicker noise down.
xinp outn inp tail vss sg13_lv_nmos w=60u l=3u ng=6
xinn outp inn tail vss sg13_lv_nmos w=60u l=3u ng=6

* load reference, own well at VDD (2 uA)
xrefsink pref ibias vss vss sg13_lv_nmos w=16u l=2u ng=2
xref pref pref vdd vdd sg13_lv_pmos w=4u l=6u ng=2

* current-source loads in the controlled well, 13 units of the reference finger
* They carry the pair's and the cross pair's current (about 19 uA a side) short of
* balance, so the well drops 60 to 145 mV over the corners and ends.
xloadp outp pref vdd nwell sg13_lv_pmos w=26u l=6u ng=13
xloadn outn pref vdd nwell sg13_lv_pmos w=26u l=6u ng=13

* cross pair, degenerated
* The plain pair and its loads give only 25 to 28 dB. The cross pair cancels about half
* of the output conductance, and the rhigh between its sources (about 260 k) sets its
* transconductance, so it stays linear over the y1 swing: the gain moves by under
* 0.25 dB at 120 mV of y1 (ota1_swing). W/L = 4 keeps its own drain room at ff, 70 C.
xcrossp outp outn crossp vss sg13_lv_nmos w=8u l=2u ng=1
xcrossn outn outp crossn vss sg13_lv_nmos w=8u l=2u ng=1
xdegen crossp crossn vss rhigh w=0.5u l=100u b=0

* cross pair sinks, six diode fingers each (about 6.5 uA)
* A single 24 um finger, as first drawn, carried 5.3 diode fingers' current, because
* this kit's nMOS conducts more per um the wider its finger. Unit fingers hold the
* ratio, and six of them keep the well drop close to what it was.
xsinkp crossp ibias vss vss sg13_lv_nmos w=48u l=2u ng=6
xsinkn crossn ibias vss vss sg13_lv_nmos w=48u l=2u ng=6

* Dummies at the ends of the rows that end on a drain, off and with both
* diffusions on that drain. The layout's other dummies are tied to one net.
xdummyinp outn vss outn vss sg13_lv_nmos w=20u l=3u ng=2
xdummyinn outp vss outp vss sg13_lv_nmos w=20u l=3u ng=2
xdummyloadp outp vdd outp nwell sg13_lv_pmos w=2u l=6u ng=1
xdummyloadn outn vdd outn nwell sg13_lv_pmos w=2u l=6u ng=1
xdummycrossp outp vss outp vss sg13_lv_nmos w=8u l=2u ng=1
xdummycrossn outn vss outn vss sg13_lv_nmos w=8u l=2u ng=1
xdummysinkp crossp vss crossp vss sg13_lv_nmos w=16u l=2u ng=2
xdummysinkn crossn vss crossn vss sg13_lv_nmos w=16u l=2u ng=2
.ends ota1
