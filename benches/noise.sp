Input-referred noise of the first integrator, estimated from .noise

* KLU breaks .noise. noopiter skips the plain Newton attempt, which fails at
* this operating point and at ff sends it to source stepping for a minute.
.options sparse noopiter

* bench inductors, resonance near 1 Hz across C1
* C2 gets only 1 H, as in the OTA1 bench, so that y2 stays quiet in the band and the
* sum network loads y1 as plain resistors.
.param inductor1=1G
.param inductor2=1
.include benches/integrators.spice

* copies of OTA1's pair at its own terminal voltages, measurement only
bpairs pairs 0 v=v(xint1.xota.tail)
bpairgp pairgp 0 v=v(xint1.vgn)
bpairgn pairgn 0 v=v(xint1.vgp)
bpairdp pairdp 0 v=v(xint1.driven)
bpairdn pairdn 0 v=v(xint1.drivep)
xpairp pairdp pairgp pairs 0 sg13_lv_nmos w=60u l=3u ng=6
xpairn pairdn pairgn pairs 0 sg13_lv_nmos w=60u l=3u ng=6

.control
set wr_singlescale
set wr_vecnames

* set each inductor's source to the lift the circuit really has, then solve again
op
repeat 2
  let lift1 = level1 - (v(y1p) + v(y1n))/2
  let lift2 = level2 - (v(y2p) + v(y2n))/2
  alter vint1p dc = $&lift1
  alter vint1n dc = $&lift1
  alter vint2p dc = $&lift2
  alter vint2n dc = $&lift2
  op
end

* operating point, with the pair balanced by the input at +FS
let vmid = supply/2
let cm1_error_mv = 1000*abs((v(y1p) + v(y1n))/2 - vmid)
let cm2_error_mv = 1000*abs((v(y2p) + v(y2n))/2 - vmid)
let vg_error_mv = 1000*max(abs(v(xint1.vgp) - level1), abs(v(xint1.vgn) - level1))
let well_drop_mv = 1000*(supply - v(xint1.well))
let tail_margin_mv = 1000*(v(xint1.xota.tail) - @n.xtail1.nsg13_lv_nmos[vdss])
let pair_mismatch_pct = 100*abs(@n.xpairp.nsg13_lv_nmos[ids]/@n.xpairn.nsg13_lv_nmos[ids] - 1)
let op_ok = (cm1_error_mv lt 30) and (vg_error_mv lt 5) and (well_drop_mv gt 0) and (pair_mismatch_pct lt 2)
print cm1_error_mv cm2_error_mv vg_error_mv well_drop_mv tail_margin_mv pair_mismatch_pct op_ok
if op_ok = 0
  echo "op_ok = 0"
  quit 1
end

* noise of the static circuit
* ngspice has no periodic noise analysis, so the clocked modulator is not simulated here.
noise v(y1p, y1n) vdiff dec 20 20 20k
let vin_uvrms = 1e6*inoise_total
print vin_uvrms onoise_total
quit
.endc
.end
