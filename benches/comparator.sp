DIALOOP comparator, delay, kickback, current and offset

.param per=390.625n
.param t0=100n
.param vcm_frac=0.67
.param od=1m
.param span=40.5m
.param step=1m
.param nramp=81
.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-7
.csparam per={per} t0={t0} span={span} step={step} nramp={nramp}

* supplies, the comparator and the DAC apart from the bench drivers
Vdrv vdrv 0 {vdd}
Vddc vddc 0 {vdd}
Vddd vddd 0 {vdd}
Vss  vss  0 0

* clock through a kit inverter, rising at the comparator at t0 + k per
Vck ckb 0 pulse({vdd} 0 {t0} 1n 1n {per/2-1n} {per})
XMkp clk ckb vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMkn clk ckb vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
Xwclk clk vss cparasitic c=10f

* inputs through the sum node impedance
* inp steps by od each clock for eight clocks (q toggles), then ramps from -span
* to span and back in steps of step a clock. The mean of the two flips is the
* offset and their difference the hysteresis. Changes land 3T/8 after an edge.
Vcm srcn 0 {vcm_frac*vdd}
Vd  srcp srcn pwl(
+ 0 {od}
+ {t0+0*per+3*per/8} {od} {t0+0*per+3*per/8+1n} {-od}
+ {t0+1*per+3*per/8} {-od} {t0+1*per+3*per/8+1n} {od}
+ {t0+2*per+3*per/8} {od} {t0+2*per+3*per/8+1n} {-od}
+ {t0+3*per+3*per/8} {-od} {t0+3*per+3*per/8+1n} {od}
+ {t0+4*per+3*per/8} {od} {t0+4*per+3*per/8+1n} {-od}
+ {t0+5*per+3*per/8} {-od} {t0+5*per+3*per/8+1n} {od}
+ {t0+6*per+3*per/8} {od} {t0+6*per+3*per/8+1n} {-od}
+ {t0+7*per+3*per/8} {-od} {t0+7*per+3*per/8+1n} {od}
+ {t0+8*per+3*per/8+2n} {-span-5*step/8}
+ {t0+(9+nramp)*per} {-span+nramp*step}
+ {t0+(9+2*nramp)*per} {-span})
Xrsp srcp sump vss rhigh w=0.5u l=33u b=0
Xrsn srcn sumn vss rhigh w=0.5u l=33u b=0
Xwsp sump vss cparasitic c=40f
Xwsn sumn vss cparasitic c=40f

Xdut clk sump sumn q qb vddc vss comparator

* DAC with its Rdac loads into a 0.56 VDD virtual ground
Xdac q qb dacp dacn vddd vss dac
Vvg vg 0 {0.56*vdd}
Xrp1 dacp rp1 vss rppd w=0.5u l=86.5u b=0
Xrp2 rp1  rp2 vss rppd w=0.5u l=86.5u b=0
Xrp3 rp2  rp3 vss rppd w=0.5u l=86.5u b=0
Xrp4 rp3  vgp vss rppd w=0.5u l=86.5u b=0
Vip vgp vg 0
Xrn1 dacn rn1 vss rppd w=0.5u l=86.5u b=0
Xrn2 rn1  rn2 vss rppd w=0.5u l=86.5u b=0
Xrn3 rn2  rn3 vss rppd w=0.5u l=86.5u b=0
Xrn4 rn3  vgn vss rppd w=0.5u l=86.5u b=0
Vin vgn vg 0

.tran 1n {t0+(10+2*nramp)*per}

.control
set num_threads=1
save clk q qb dacp dacn sump sumn srcp srcn vddc vddc#branch vddd#branch vip#branch vin#branch
run

let vsup = v(vddc)[0]
let half = vsup / 2
let tper = per
let tstart = t0

* delay at od, q rises at edge 2 and falls at edge 3
* With mismatch the offset can exceed od and q then keeps still. The measures
* start from -1 and the delay is printed only when all four were found.
let ta = tstart + 2 * tper - 10n
let tb = tstart + 3 * tper - 10n
let ta_end = ta + tper / 2
let tb_end = tb + tper / 2
let tq2 = -1
let tqb2 = -1
let tq3 = -1
let tqb3 = -1
meas tran tc2 when v(clk)=$&half rise=1 from=$&ta
meas tran tc3 when v(clk)=$&half rise=1 from=$&tb
meas tran tq2 when v(q)=$&half rise=1 from=$&ta to=$&ta_end
meas tran tqb2 when v(qb)=$&half fall=1 from=$&ta to=$&ta_end
meas tran tq3 when v(q)=$&half fall=1 from=$&tb to=$&tb_end
meas tran tqb3 when v(qb)=$&half rise=1 from=$&tb to=$&tb_end
let found = (tq2 gt 0) * (tqb2 gt 0) * (tq3 gt 0) * (tqb3 gt 0)
if found gt 0
  let delay_rise_ns = (tq2 - tc2) * 1e9
  let delay_fall_ns = (tq3 - tc3) * 1e9
  let delay_ns = (delay_rise_ns + delay_fall_ns + abs(delay_rise_ns - delay_fall_ns)) / 2
  let skew_ns = abs((tqb2 - tq2) - (tq3 - tqb3)) * 1e9
  print delay_ns delay_rise_ns delay_fall_ns skew_ns
end

* kickback left T/4 after the rising and the falling edge of clock 4
let tkr = tstart + 4 * tper + tper / 4
let tkf = tstart + 4.5 * tper + tper / 4
let kickp = v(sump) - v(srcp)
let kickn = v(sumn) - v(srcn)
meas tran kpr find kickp at=$&tkr
meas tran knr find kickn at=$&tkr
meas tran kpf find kickp at=$&tkf
meas tran knf find kickn at=$&tkf
let kick_r = (abs(kpr) + abs(knr) + abs(abs(kpr) - abs(knr))) / 2
let kick_f = (abs(kpf) + abs(knf) + abs(abs(kpf) - abs(knf))) / 2
let kick_mv = (kick_r + kick_f + abs(kick_r - kick_f)) / 2 * 1e3

* average supply current over six toggling clocks
* The Rdac current belongs to the DAC budget, so the high-side load current is
* taken off the driver supply.
let ihigh = (i(vip) + i(vin) + abs(i(vip) - i(vin))) / 2
let isum = -i(vddc) - i(vddd) - ihigh
let tc = tstart + 2 * tper
let td = tstart + 8 * tper
meas tran iavg avg isum from=$&tc to=$&td
let current_ua = iavg * 1e6
print kick_mv current_ua

* offset and hysteresis from the flips on the two ramps
* Edge 9 + k sees -span + k step going up, and edge 9 + nramp + k sees
* -span + (nramp - k) step going down. A flip outside the ramps leaves its
* measure at -1 and prints no offset.
let tr = tstart + 9 * tper - 10n
let tf = tstart + (9 + nramp) * tper - 10n
let tup = -1
let tdown = -1
meas tran tup when v(q)=$&half rise=1 from=$&tr
meas tran tdown when v(q)=$&half fall=1 from=$&tf
let found = (tup gt 0) * (tdown gt tf)
if found gt 0
  let edge_up = floor((tup - tstart) / tper)
  let edge_down = floor((tdown - tstart) / tper)
  let flip_up = -span + (edge_up - 9) * step - step / 2
  let flip_down = -span + nramp * step - (edge_down - 9 - nramp) * step + step / 2
  let offset_mv = (flip_up + flip_down) / 2 * 1e3
  let hysteresis_mv = (flip_up - flip_down) * 1e3
  print offset_mv hysteresis_mv

* the DAC outputs must stay at the rails while a decision repeats
  let tg1 = tstart + 9 * tper
  let tg2 = tup - tper / 2
  let tg3 = tup + 20n
  let tg4 = tdown - tper / 2
  meas tran plow_max max v(dacp) from=$&tg1 to=$&tg2
  meas tran nlow_min min v(dacn) from=$&tg1 to=$&tg2
  meas tran phigh_min min v(dacp) from=$&tg3 to=$&tg4
  meas tran nhigh_max max v(dacn) from=$&tg3 to=$&tg4
  let glitch_low = (plow_max + vsup - nlow_min + abs(plow_max - vsup + nlow_min)) / 2
  let glitch_high = (vsup - phigh_min + nhigh_max + abs(vsup - phigh_min - nhigh_max)) / 2
  let glitch_mv = (glitch_low + glitch_high + abs(glitch_low - glitch_high)) / 2 * 1e3
  print glitch_mv
end
.endc
.end
