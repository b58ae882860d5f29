Thermal noise of one rhigh and one rppd unit against a plain resistor
* Both resistor models have a thermal node. Each ratio to 4kTR must be 1.
* The noise sources carry no DC, so flicker noise stays out.
.options sparse
V1 a 0 dc 0 ac 1
Xrhigh a b 0 rhigh w=0.5u l=10.2u b=0
Rl1 b 0 1e15
V2 c 0 dc 0 ac 1
Xrppd c d 0 rppd w=1u l=174u b=0
Rl2 d 0 1e15
V3 e 0 dc 0 ac 1
Rref e f 10k
Rl3 f 0 1e15

* the same units to ground, for their resistance
V4 g 0 dc 1
Xrhighdc g 0 0 rhigh w=0.5u l=10.2u b=0
V5 h 0 dc 1
Xrppddc h 0 0 rppd w=1u l=174u b=0

.control
op
let rhigh_ohm = -1/i(v4)
let rppd_ohm = -1/i(v5)
print rhigh_ohm rppd_ohm
noise v(b) V1 lin 2 1k 2k
noise v(d) V2 lin 2 1k 2k
noise v(f) V3 lin 2 1k 2k

* spectra by plot: rhigh in noise1, rppd in noise3, the plain resistor in noise5
let reference = noise5.onoise_spectrum[0]
let rhigh_ratio = noise1.onoise_spectrum[0]/(reference*sqrt(op1.rhigh_ohm/10e3))
let rppd_ratio = noise3.onoise_spectrum[0]/(reference*sqrt(op1.rppd_ohm/10e3))
print rhigh_ratio rppd_ratio
quit
.endc
.end
