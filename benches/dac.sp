DIALOOP DAC drivers, on-resistance and output settling

.param per=390.625n
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0

* q and qb from an SR-latch-like driver
* Two cross-coupled NAND-free inverters would hide the skew, so the bench drives
* q and qb from two kit inverters fed by complementary pulses with 1 ns edges.
Vsrc  src  0 pulse(0 {vdd} 50n 1n 1n {per-1n} {2*per})
Vsrcb srcb 0 pulse({vdd} 0 50n 1n 1n {per-1n} {2*per})
XMpa q  src  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMna q  src  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpb qb srcb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMnb qb srcb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xwq  q  vss cparasitic c=20f
Xwqb qb vss cparasitic c=20f

Xdut q qb dacp dacn vdd vss dac

* Rdac loads into a virtual ground held at 0.56 VDD
* Four 45 k rppd units in series make one Rdac, as in the integrator.
Vvg vg 0 {0.56*vdd}
Xrp1 dacp  rp1 vss rppd w=0.5u l=86.5u b=0
Xrp2 rp1   rp2 vss rppd w=0.5u l=86.5u b=0
Xrp3 rp2   rp3 vss rppd w=0.5u l=86.5u b=0
Xrp4 rp3   vgp vss rppd w=0.5u l=86.5u b=0
Vip vgp vg 0
Xrn1 dacn  rn1 vss rppd w=0.5u l=86.5u b=0
Xrn2 rn1   rn2 vss rppd w=0.5u l=86.5u b=0
Xrn3 rn2   rn3 vss rppd w=0.5u l=86.5u b=0
Xrn4 rn3   vgn vss rppd w=0.5u l=86.5u b=0
Vin vgn vg 0

.tran 0.1n {2*per+200n}

.control
set num_threads=1
run

* q is low from 50 ns to 50 ns + T and high after it
let vsup = v(vdd)[0]
meas tran ip_low  avg i(Vip) from=250n to=300n
meas tran vp_low  avg v(dacp) from=250n to=300n
meas tran in_low  avg i(Vin) from=250n to=300n
meas tran vn_low  avg v(dacn) from=250n to=300n
meas tran ip_high avg i(Vip) from=650n to=700n
meas tran vp_high avg v(dacp) from=650n to=700n
meas tran in_high avg i(Vin) from=650n to=700n
meas tran vn_high avg v(dacn) from=650n to=700n

* on-resistance of each last-stage device from its drop
let ron_np = abs(vp_low / ip_low)
let ron_nn = abs(vn_high / in_high)
let ron_pp = abs((vsup - vp_high) / ip_high)
let ron_pn = abs((vsup - vn_low) / in_low)
let ron_n = (ron_np + ron_nn + abs(ron_np - ron_nn)) / 2
let ron_p = (ron_pp + ron_pn + abs(ron_pp - ron_pn)) / 2
let ron_ohm = (ron_n + ron_p + abs(ron_n - ron_p)) / 2
let ron_mismatch_ohm = abs(ron_np - ron_nn) + abs(ron_pp - ron_pn)
let i_dac_ua = abs(ip_high) * 1e6

* delay and settling from the rising edge of q
let half = vsup / 2
meas tran t_q   when v(q)=$&half rise=1
meas tran t_p   when v(dacp)=$&half rise=1
meas tran t_n   when v(dacn)=$&half fall=1
let p_end = vp_high - 1m
let n_end = vn_low + 1m
meas tran t_p1  when v(dacp)=$&p_end rise=1
meas tran t_n1  when v(dacn)=$&n_end fall=1
let delay_ns = (t_p - t_q) * 1e9
let skew_ns = abs(t_p - t_n) * 1e9
let settle_p_ns = (t_p1 - t_q) * 1e9
let settle_n_ns = (t_n1 - t_q) * 1e9

print ron_ohm ron_mismatch_ohm ron_np ron_nn ron_pp ron_pn i_dac_ua
print delay_ns skew_ns settle_p_ns settle_n_ns
.endc
.end
