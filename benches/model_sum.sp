Passive sum into the comparator: each input's ratio and time constant

* y1 steps by dy at step1 and y2 at step2, each differential about
* mid-supply, through 100 ohm with 1 ns edges
.param dy=0.1
.param step1=10n
.param step2=110n
.param stop=210n
.csparam step1={step1}
.csparam step2={step2}
.csparam stop={stop}

vsupply vdd 0 {vdd}
vground vss 0 0

* integrator outputs and their wires to the sum
vy1p s1p 0 pulse({vdd/2} {vdd/2+dy/2} {step1} 1n 1n 1 2)
vy1n s1n 0 pulse({vdd/2} {vdd/2-dy/2} {step1} 1n 1n 1 2)
vy2p s2p 0 pulse({vdd/2} {vdd/2+dy/2} {step2} 1n 1n 1 2)
vy2n s2n 0 pulse({vdd/2} {vdd/2-dy/2} {step2} 1n 1n 1 2)
ry1p s1p y1p 100
ry1n s1n y1n 100
ry2p s2p y2p 100
ry2n s2n y2n 100
xwy1p y1p vss cparasitic c=30f
xwy1n y1n vss cparasitic c=30f
xwy2p y2p vss cparasitic c=20f
xwy2n y2n vss cparasitic c=20f

* clock held low through a kit inverter, as just before a decision
vck ckb 0 {vdd}
xmkp clk ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmkn clk ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xwclk clk vss cparasitic c=10f

xsum y1p y1n y2p y2n sump sumn vdd vss sum
xcomp clk sump sumn q qb vdd vss comparator

.options method=gear reltol=1e-4
.tran 50p {stop}

.control
set wr_singlescale
set wr_vecnames
save sump sumn y1p y1n y2p y2n
run
let sum = v(sump) - v(sumn)
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
wrdata sum.txt sum y1 y2
let step1_s = step1
let step2_s = step2
let stop_s = stop
print step1_s step2_s stop_s
quit
.endc
.end
