* Second OTA, a 9 uA version of the first with a degenerated cross pair for gain
.subckt ota2 inp inn outp outn nwell ibias vdd vss

* bias diode and tail (9 uA)
xdiode ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1
xtail tail ibias vss vss sg13_lv_nmos w=72u l=2u ng=9

* input pair
* L = 3 um takes about 18% off the gds of a 2 um pair. W/L = 6 keeps VGS at ff,
* 70 C where the first cut had it (0.22 V), which sets the pair's drain room there.
xinp outn inp tail vss sg13_lv_nmos w=18u l=3u ng=2
xinn outp inn tail vss sg13_lv_nmos w=18u l=3u ng=2

* load reference, own well at VDD (0.5 uA)
xrefsink pref ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
xref pref pref vdd vdd sg13_lv_pmos w=2u l=6u ng=1

* current-source loads in the controlled well
* Eight slightly narrow fingers of the reference put the balancing well drop
* at 82 to 176 mV over the corners and both ends.
xloadp outp pref vdd nwell sg13_lv_pmos w=15u l=6u ng=8
xloadn outn pref vdd nwell sg13_lv_pmos w=15u l=6u ng=8

* cross pair, degenerated
* It cancels nearly 80% of the positive output conductance (pair gds, sum path
* and CM sense, 6 to 9 uS). Without it the gain is 21 to 24 dB. The 260 k rhigh
* between its sources sets most of its transconductance, so it follows the rhigh
* loads and stays linear over the y2 swing.
xcrossp outp outn crossp vss sg13_lv_nmos w=4u l=2u ng=1
xcrossn outn outp crossn vss sg13_lv_nmos w=4u l=2u ng=1
xdegen crossp crossn vss rhigh w=0.5u l=80u b=0

* cross pair sinks (0.9 uA each at tt)
* Each has twice the diode's width and 52 k of rhigh in its source, so its current
* rises with temperature and with a low sheet resistance, as the load conductance does.
xsinkp crossp ibias sinkp vss sg13_lv_nmos w=16u l=2u ng=1
xsinkn crossn ibias sinkn vss sg13_lv_nmos w=16u l=2u ng=1
xrsinkp sinkp vss vss rhigh w=0.5u l=16u b=0
xrsinkn sinkn vss vss rhigh w=0.5u l=16u b=0

* wire loads
xwtail tail vss cparasitic c=5f
xwref pref vss cparasitic c=10f
xwwell nwell vss cparasitic c=10f
xwcrossp crossp vss cparasitic c=5f
xwcrossn crossn vss cparasitic c=5f
.ends ota2
