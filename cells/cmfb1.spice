* Output CM loop of the first OTA, driving the loads' n-well
.subckt cmfb1 outp outn nwell ibias vdd vss

* bias diode, 1 uA at 0.25 uA a square
xdiode ibias ibias vss vss sg13_lv_nmos w=16u l=4u ng=2

* output sense, 1 M a side, pulled down by 3.5 M
* The sense sits at 7/8 of the output CM, 7/16 VDD at mid-supply, low enough
* for the pMOS pair's tail at 1.08 V.
xsensep outp sense vss rhigh w=0.5u l=338u b=0
xsensen outn sense vss rhigh w=0.5u l=338u b=0
xsensedown sense vss vss rhigh w=0.5u l=1184u b=0
xbypassp outp sense cap_cmim w=8.1u l=8.1u
xbypassn outn sense cap_cmim w=8.1u l=8.1u

* reference, 7/16 VDD
xreftop vdd ref vss rhigh w=0.5u l=1522u b=0
xrefbottom ref vss vss rhigh w=0.5u l=1184u b=0

* first stage tail, about 0.6 uA
xpsink pbias ibias vss vss sg13_lv_nmos w=8u l=4u ng=1
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xtail1 tail1 pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1

* first stage, pMOS pair into a stacked nMOS mirror, gain of a few hundred
* The pair sits in its own well; its area keeps the offset near 1 mV.
xsenseside stage1 sense tail1 tail1 sg13_lv_pmos w=16u l=4u ng=2
xrefside mirror ref tail1 tail1 sg13_lv_pmos w=16u l=4u ng=2

* The mirror's diode side sits at two VGS, which puts the second stage's tail
* at one VGS, so tail2 copies the bias diode at the same VDS. This kit's nMOS
* current rises about 10% for each 100 mV of VDS.
xmirrortop mirror mirror mirrorbase vss sg13_lv_nmos w=8u l=4u ng=1
xmirrorbottom mirrorbase mirrorbase vss vss sg13_lv_nmos w=4u l=4u ng=1
xstage1top stage1 mirror stage1low vss sg13_lv_nmos w=8u l=4u ng=1
xstage1bottom stage1low mirrorbase vss vss sg13_lv_nmos w=4u l=4u ng=1

* dominant pole, with a zero near 0.95 MHz for phase at the crossover
* The largest MIM plate the kit's generator draws (30 um). Drawn and extracted,
* a 28 um plate with its zero at 1.3 MHz left 52.6 deg at ff, 0 C, 1.32 V.
xcomp stage1 zero cap_cmim w=30u l=30u
xzero zero vss vss rhigh w=0.5u l=44u b=0

* second stage, steering 4 uA between VDD and R
* Short pair: its offset is divided by the first stage's gain, and a small
* gate keeps the mirror node's pole above 2 MHz.
xtail2 tail2 ibias vss vss sg13_lv_nmos w=64u l=4u ng=8
xsupplyside vdd mirror tail2 vss sg13_lv_nmos w=16u l=1u ng=2
xwellside nwell stage1 tail2 vss sg13_lv_nmos w=16u l=1u ng=2

* R bounds the deepest drop to the tail current times R, 0.23 to 0.29 V over
* the corners; the tail runs about 25% above 4 uA when the pair is fully steered.
xrwell vdd nwell vss rppd w=1u l=198u b=0

.ends cmfb1
