* DIALOOP feedback DAC drivers
.subckt dac q qb dacp dacn vdd vss

* positive chain, dacp follows q
XMp1  midp q    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XMn1  midp q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* last stage sized for under 1 kohm at ss, 1.08 V, 0 C
XMp2  dacp midp vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
XMn2  dacp midp vss  vss  sg13_lv_nmos w=1.6u l=0.13u ng=2

* negative chain, dacn follows qb, a copy of the positive one
XMp3  midn qb   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XMn3  midn qb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp4  dacn midn vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
XMn4  dacn midn vss  vss  sg13_lv_nmos w=1.6u l=0.13u ng=2

* wire loads
* The outputs carry their own 20 fF route to the Rdac ends, so the level above
* adds no second load on dacp and dacn.
Xwmp  midp vss cparasitic c=1f
Xwmn  midn vss cparasitic c=1f
Xwdp  dacp vss cparasitic c=20f
Xwdn  dacn vss cparasitic c=20f
.ends dac
