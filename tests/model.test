# Tests of the model's parameter reader, its runs and its figures

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib model.tcl]
source [file join $root tests cases make_cases.tcl]

set scratch [cases::scratch]
set nominalPath [file join $root tests cases parameters_nominal.txt]
set idealPath [file join $root tests cases parameters_ideal.txt]
set nominal [model::read_parameters $nominalPath]
set ideal [model::read_parameters $idealPath]
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

proc run {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts model.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# parameter file
test model-1.1 {nominal set: every name, values in SI units} -body {
    list [dict size $nominal] [dict get $nominal rin_ohm] [dict get $nominal c1_f] [dict get $nominal tclk_s]
} -result {39 135000.0 4.97e-11 3.90625e-7}

foreach {fault message} {
    missing   {*parameters_missing.txt: missing c1_f}
    duplicate {*parameters_duplicate.txt line *: c1_f given again, first on line *}
    unknown   {*parameters_unknown.txt line *: unknown parameter 'gm1_s'}
    garbled   {*parameters_garbled.txt line *: c1_f value '4.97e-1x' is not a number}
    unparsed  {*parameters_unparsed.txt line *: 'c1_f 49.7e-12' is not a name = value line}
    negative  {*parameters_negative.txt line *: rin_ohm must be positive}
    truncated {*parameters_truncated.txt: truncated file, the last line has no line end}
} {
    test model-1.2.$fault "parameter file $fault" -body {
        model::read_parameters [cases::parameters $nominalPath [file join $scratch parameters_$fault.txt] $fault]
    } -returnCodes error -match glob -result $message
}

test model-1.3 {no parameter file} -body {
    model::read_parameters [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt: no readable parameter file}

test model-1.4 {a value written as nan} -body {
    model::read_parameters [cases::parameters_with $nominalPath [file join $scratch nan.txt] {a1_gain nan}]
} -returnCodes error -match glob -result {*line *: a1_gain value 'nan' is not a number}

test model-1.5 {comments and blank lines, trailing comment} -body {
    set path [cases::parameters_with $nominalPath [file join $scratch comment.txt] {a1_gain {40 # at 27 C}}]
    dict get [model::read_parameters $path] a1_gain
} -result 40.0

# OTA1's fit
# Known answer: gm = 300 uS and Co = 1 pF in the nominal network give the
# step weight (Rz - k/(a gm)) C1/T and a crossing that bisection finds.
set known [dict merge $nominal {gbw1_hz 1e6}]
proc weight_of {parameters gm co} {
    dict with parameters {}
    set node [expr {1.0 + $cvg1_f / $c1_f}]
    set k [expr {(1.0 + $co / $c1_f) * $node}]
    return [expr {($rzero1_ohm - $k / ((1.0 + $node / $a1_gain) * $gm)) * $c1_f / $tclk_s}]
}
proc crossing_of {parameters gm co} {
    set low 1e5
    set high 1e9
    for {set n 0} {$n < 80} {incr n} {
        set middle [expr {sqrt($low * $high)}]
        lassign [model::ota1_loop_gain $parameters $gm $co $middle] re im
        if {hypot($re, $im) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}
dict set known integ1_step [weight_of $known 300e-6 1e-12]
dict set known gbw1_hz [crossing_of $known 300e-6 1e-12]

test model-2.1 {fit of OTA1, known answer} -body {
    set fit [model::fit_ota1 $known]
    list [near [dict get $fit gm1_s] 300e-6 1e-12] [near [dict get $fit co1_f] 1e-12 1e-17]
} -result {ok ok}

test model-2.2 {fitted loop gain crosses at gbw1_hz, nominal set} -body {
    set fit [model::fit_ota1 $nominal]
    lassign [model::ota1_loop_gain $nominal [dict get $fit gm1_s] [dict get $fit co1_f] 20e6] re im
    set lower [model::ota1_loop_gain $nominal [dict get $fit gm1_s] [dict get $fit co1_f] 10e6]
    list [near [expr {hypot($re, $im)}] 1.0 1e-9] [near [dict get $fit gm1_s] 390e-6 1e-6] \
        [expr {hypot([lindex $lower 0], [lindex $lower 1]) > 1.5}]
} -result {ok ok 1}

test model-2.3 {a larger weight needs a smaller gm} -body {
    set low [dict get [model::fit_ota1 [dict merge $nominal {integ1_step 0.1}]] gm1_s]
    set high [dict get [model::fit_ota1 [dict merge $nominal {integ1_step 0.5}]] gm1_s]
    expr {$high > 2 * $low}
} -result 1

test model-2.4 {step weight out of the network's reach} -body {
    model::fit_ota1 [dict merge $nominal {integ1_step 0.7}]
} -returnCodes error -match glob -result {integ1_step 0.7 is out of reach*}

test model-2.5 {crossing out of the network's reach} -body {
    model::fit_ota1 [dict merge $nominal {gbw1_hz 1e10}]
} -returnCodes error -match glob -result {gbw1_hz 1e+10 is out of reach*}

# pulse response against (1 - z^-1)^2
test model-3.1 {ideal taps give no error} -body {
    set result [model::pulse_error {0.02 0.03 0.04 0.05 0.06 0.07 0.5}]
    list [near [dict get $result tap_error_pct] 0 1e-9] [near [dict get $result scale] 0.01 1e-12]
} -result {ok ok}

# One tap 10% off: s = 139.4/139, tap 1 is 2.2/(2 s) - 1 = 9.68% out and the
# others 0.29%. The other order puts 7.7 at tap 6, 6.25% out.
test model-3.2 {worst tap first} -body {
    set result [model::pulse_error {2.2 3 4 5 6 7}]
    list [near [dict get $result tap_error_pct] [expr {100 * (2.2 * 139 / 278.8 - 1)}] 1e-9] \
        [dict get $result worst_tap]
} -result {ok 1}

test model-3.3 {worst tap last} -body {
    set result [model::pulse_error {2 3 4 5 6 7.7}]
    list [near [dict get $result tap_error_pct] [expr {100 * (7.7 * 139 / (7 * 143.9) - 1)}] 1e-9] \
        [dict get $result worst_tap]
} -result {ok 6}

test model-3.4 {loop filter of the wrong sign} -body {
    model::pulse_error {-2 -3 -4 -5 -6 -7}
} -returnCodes error -match glob -result {the pulse response has the opposite sign*}

test model-3.5 {too few taps} -body {
    model::pulse_error {2 3 4 5 6}
} -returnCodes error -result {need 6 taps, got 5}

test model-3.6 {garbled tap} -body {
    model::pulse_error {2 3 4 x 6 7}
} -returnCodes error -result {tap 'x' is not a number}

# the model in Icarus
set program [model::compile [file join $scratch build]]

test model-4.1 {ideal set: pulse response of (1 - z^-1)^2} -body {
    set taps [model::pulse $program $ideal [file join $scratch taps.txt]]
    set result [model::pulse_error $taps]
    # VDD T/(Rdac C1) k1 = 1.2 x 390.625 n/8.946 u x 0.3 = 15.72 mV a step of y1
    list [expr {[dict get $result tap_error_pct] < 0.5}] [near [dict get $result scale] [expr {1.2 * 390.625e-9 / (180e3 * 49.7e-12) * 0.3 / 1.5}] 1e-5]
} -result {1 ok}

test model-4.2 {sum ratio inverted, 12 and 7 units swapped, fails the pulse figure} -body {
    set swapped [dict merge $ideal [list sum_k1 [expr {0.3 * 12 / 7.0}] sum_k2 [expr {0.512 * 7 / 12.0}]]]
    set result [model::pulse_error [model::pulse $program $swapped [file join $scratch taps.txt]]]
    expr {[dict get $result tap_error_pct] > 20}
} -result 1

test model-4.3 {sum ratio off by 12/7 alone fails the pulse figure} -body {
    set off [dict merge $ideal [list sum_k1 [expr {0.3 * 12 / 7.0}]]]
    expr {[dict get [model::pulse_error [model::pulse $program $off [file join $scratch taps.txt]]] tap_error_pct] > 20}
} -result 1

# The first integrator's zero: with tau = (Rz - 1/gm) C1 and x = tau/T, the
# ideal loop's taps become 2 + 2.5 x, 3 + x, 4 + x, ... because y1 carries
# the pulse's current through tau while the pulse lasts and y2 keeps what it
# integrated of it. Rz = 2 k with a fast OTA1 gives x = +0.254; Rz = 1 ohm with a slow OTA1
# gives x below zero, the feedthrough of a finite gm. The virtual ground
# then moves by i/gm and Rin and Rdac take a little of the pulse, which the
# looser tolerance allows for.
foreach {case changes tolerance} {
    resistor {rzero1_ohm 2000 integ1_step 0.254} 0.005
    transconductance {integ1_step -0.2 gbw1_hz 30e6} 0.02
} {
    test model-4.4.$case "integrator zero from the $case, ideal set otherwise" -body {
        set zero [dict merge $ideal $changes]
        set gm [dict get [model::fit_ota1 $zero] gm1_s]
        set x [expr {([dict get $zero rzero1_ohm] - 1.0 / $gm) * 49.7e-12 / 390.625e-9}]
        lassign [model::pulse $program $zero [file join $scratch taps.txt]] h1 h2 h3
        list [near [expr {$h1 / $h2}] [expr {(2 + 2.5 * $x) / (3 + $x)}] $tolerance] \
            [near [expr {$h3 / $h2}] [expr {(4 + $x) / (3 + $x)}] $tolerance] [expr {abs($x) > 0.1}]
    } -result {ok ok 1}
}

# The model's own step weight, read as the bench reads the transistors',
# against the weight its OTA1 was fitted to. The fit leaves out the virtual
# ground's movement, which takes about 0.01 off at every weight.
foreach weight {0.1 0.324} {
    test model-4.6.$weight "integrator step weight $weight, nominal set" -body {
        set parameters [dict merge $nominal [list integ1_step $weight]]
        near [model::integrator_step $program $parameters [file join $scratch y1.txt]] $weight 0.015
    } -result ok
}

# A loop delay of x T shortens the part of the pulse before the next edge:
# y1 there is 1 - x of a step, y2 (1 - x)^2/2, and every later tap loses x,
# so the taps go as 1.5 (1 - x) + (1 - x)^2/2, 3 - x, 4 - x, ... The legs'
# rise and fall delays count through their mean.
foreach {case changes} {
    comparator {cmp_delay_s 39.0625e-9 cmp_delay_10mv_s 39.0625e-9 cmp_delay_100mv_s 39.0625e-9}
    split {cmp_delay_s 20e-9 cmp_delay_10mv_s 20e-9 cmp_delay_100mv_s 20e-9
        dac_delay_rise_s 25e-9 dac_delay_fall_s 13.125e-9 dac_edge_s 2e-9}
} {
    test model-4.5.$case "loop delay of 0.1 T, $case" -body {
        lassign [model::pulse $program [dict merge $ideal $changes] [file join $scratch taps.txt]] h1 h2 h3
        list [near [expr {$h1 / $h2}] [expr {(1.5 * 0.9 + 0.81 / 2) / 2.9}] 0.002] \
            [near [expr {$h3 / $h2}] [expr {3.9 / 2.9}] 0.002]
    } -result {ok ok}
}

test model-4.6 {ideal set: densities at +/- half scale} -body {
    set up [model::density_figures $program $ideal $scratch 0.5]
    set down [model::density_figures $program $ideal $scratch -0.5]
    list [dict get $up density_model] [dict get $down density_model] \
        [near [dict get $up density_error_pct] 0 0.01]
} -result {0.75 0.25 ok}

# Rdac + Ron against Rsrc + Rin makes a gain error of 490/180k - 100/135k =
# 0.198%, 0.099 %FS at half scale and of the same sign at both inputs
test model-4.7 {nominal set: density error of the driver and source resistances} -body {
    set up [model::density_figures $program $nominal $scratch 0.5]
    set down [model::density_figures $program $nominal $scratch -0.5]
    list [near [dict get $up density_error_pct] 0.099 0.03] [near [dict get $down density_error_pct] 0.099 0.03] \
        [expr {[dict get $up density_model] > 0.75}] [expr {[dict get $down density_model] < 0.25}]
} -result {ok ok 1 1}

test model-4.8 {ideal set: a half-scale tone at -6.02 dBFS, shaped noise} -body {
    set result [model::tone_figures $program $ideal $scratch -points 4096 -bin 7 -settle 64 -noise off]
    list [near [dict get $result signal_dbfs] -6.02 0.05] \
        [expr {[dict get $result sndr_db] > 62 && [dict get $result sndr_db] < 78}]
} -result {ok 1}

test model-4.9 {noise: seeded, and sized for the band at the sub-step} -body {
    set path [file join $scratch noise.bits]
    set first [model::loop $program $nominal $path -clocks 64 -noise 1 -seed 5]
    set again [model::loop $program $nominal $path -clocks 64 -noise 1 -seed 5]
    set other [model::loop $program $nominal $path -clocks 64 -noise 1 -seed 6]
    set big [dict merge $nominal {noise_vin_vrms 2e-3}]
    set noisy [model::loop $program $big $path -clocks 64 -noise 1 -seed 6]
    list [expr {[dict get $first bits] eq [dict get $again bits]}] \
        [expr {[dict get $noisy bits] ne [dict get $other bits]}] \
        [near [dict get $first noise_sigma_v] [expr {20e-6 / sqrt(2 * 390.625e-9 / 32 * 19980)}] 1e-9]
} -result {1 1 ok}

test model-4.10 {inconsistent OTA1 swing stops the model} -body {
    model::loop $program [dict merge $nominal {ota1_swing_v 0.1}] [file join $scratch bad.bits]
} -returnCodes error -match glob -result {the model failed: *ota1_swing_v 0.1 must exceed ota1_peak_v 0.137*}

# Positive hysteresis favours the last decision, so the bits change less often
proc transitions {bits} {
    set count 0
    foreach previous [lrange $bits 0 end-1] next [lrange $bits 1 end] {
        incr count [expr {$previous != $next}]
    }
    return $count
}

test model-4.11 {hysteresis of either sign} -body {
    foreach hysteresis {-0.01 0 0.01} {
        set run [model::loop $program [dict merge $ideal [list cmp_hysteresis_v $hysteresis]] \
            [file join $scratch hysteresis.bits] -clocks 512 -dc 0.3]
        lappend counts [transitions [dict get $run bits]]
    }
    list [expr {[lindex $counts 0] > [lindex $counts 1] + 30}] [expr {[lindex $counts 1] > [lindex $counts 2] + 30}]
} -result {1 1}

# SNDR at a known bin and the dynamic range
test model-5.1 {SNDR of a tone over a second tone} -body {
    list [near [model::sndr_at_bin [cases::tones 4096 {{20 0.5} {45 0.005}}] 20 -osr 8] 40.0 1e-6] \
        [near [model::sndr_at_bin [cases::tones 4096 {{20 0.005} {45 0.5}}] 20 -osr 8] -40.0 1e-6]
} -result {ok ok}

test model-5.2 {tone bin outside the band} -body {
    model::sndr_at_bin [cases::tones 4096 {{20 0.5}}] 40
} -returnCodes error -result {tone bin 40 and its kernel must lie in the band, bins 4 to 32}

test model-5.3 {dynamic range interpolated at the crossing, in any order} -body {
    list [near [dict get [model::dynamic_range {-100 -20 -90 -10 -80 0.5 -70 10}] dr_db] [expr {90 - 100 / 10.5}] 1e-9] \
        [near [dict get [model::dynamic_range {-70 10 -90 -10 -80 0.5 -100 -20}] dr_db] [expr {90 - 100 / 10.5}] 1e-9] \
        [dict get [model::dynamic_range {-70 10 -90 -10 -80 0.5 -100 -20}] extrapolated]
} -result {ok ok 0}

test model-5.4 {the lowest crossing counts} -body {
    near [dict get [model::dynamic_range {-100 -5 -90 2 -80 -1 -70 8}] dr_db] [expr {100 - 50 / 7.0}] 1e-9
} -result ok

test model-5.5 {dynamic range extrapolated below the sweep} -body {
    set result [model::dynamic_range {-50 15 -60 5}]
    list [near [dict get $result dr_db] 65.0 1e-9] [dict get $result extrapolated]
} -result {ok 1}

test model-5.6 {SNDR never reaches 0 dB} -body {
    model::dynamic_range {-60 -5 -50 -1}
} -returnCodes error -result {SNDR stays below 0 dB up to -50 dBFS}

test model-5.7 {garbled sweep} -body {
    model::dynamic_range {-60 x -50 3}
} -returnCodes error -result {SNDR 'x' is not a number}

# two tones: products at -40 and -60 dBc, the larger either way round
set tones {{461 0.25} {485 0.25} {24 0.00025}}
test model-6.1 {two tones, lower IM3 the larger} -body {
    set result [model::twotone [cases::tones 16384 [concat $tones {{437 0.0025} {509 0.00025}}]] 461 485 -osr 16]
    list [near [dict get $result im3_dbc] -40 1e-6] [dict get $result im3_bin] \
        [near [dict get $result im2_dbc] -60 1e-6] [near [dict get $result tone1_dbfs] -12.041 0.001]
} -result {ok 437 ok ok}

test model-6.2 {two tones, upper IM3 the larger} -body {
    set result [model::twotone [cases::tones 16384 [concat $tones {{437 0.00025} {509 0.0025}}]] 461 485 -osr 16]
    list [near [dict get $result im3_dbc] -40 1e-6] [dict get $result im3_bin]
} -result {ok 509}

test model-6.3 {products taken under the weaker tone} -body {
    set result [model::twotone [cases::tones 16384 {{461 0.5} {485 0.25} {437 0.0025} {24 0.00025}}] 461 485 -osr 16]
    list [near [dict get $result im3_dbc] -40 1e-6] [near [dict get $result tone1_dbfs] -6.02 0.001]
} -result {ok ok}

test model-6.4 {tones that overlap} -body {
    model::twotone [cases::tones 16384 {{461 0.25}}] 461 465 -osr 16
} -returnCodes error -result {tones at bins 461 and 465 overlap}

# linearity
# 2d - 1 = u + 0.003 u^2 at u = -1, 0, 1: the line through them has offset
# 0.002, so the curve leaves it by 0.2% at u = 0
test model-7.1 {nonlinearity from the least-squares line} -body {
    set rows [lmap u {-1 0 1} {list $u [expr {(1 + $u + 0.003 * $u * $u) / 2}]}]
    near [model::Nonlinearity $rows 1.0] 0.2 1e-9
} -result ok

test model-7.2 {worst within the range, the larger first} -body {
    set rows {{-1 0 5.0} {-0.5 0.25 0.3} {0 0.5 0.1} {0.5 0.75 0.2} {1 1 4.0}}
    set result [model::linearity_summary $rows 0.8]
    list [dict get $result linearity_vin_fs] [dict get $result linearity_error_pct] [dict get $result overload_vin_fs]
} -result {-0.5 0.3 -1}

test model-7.3 {worst within the range, the larger last} -body {
    set rows {{-1 0 4.0} {-0.5 0.25 0.2} {0 0.5 0.1} {0.5 0.75 0.3} {1 1 5.0}}
    set result [model::linearity_summary $rows 0.8]
    list [dict get $result linearity_vin_fs] [dict get $result linearity_error_pct] [dict get $result overload_vin_fs]
} -result {0.5 0.3 1}

test model-7.4 {no point within the range} -body {
    model::linearity_summary {{-1 0 4.0} {1 1 5.0}} 0.8
} -returnCodes error -result {no point of the sweep lies within +/-0.8 of full scale}

# front end
test model-8.1 {density figures printed as name = number} -body {
    run density -vin_fs 0.5 -parameters $idealPath -dir [file join $scratch front]
} -match glob -result {0 {*density_model = 0.75
density_error_pct = 0*}}

test model-8.2 {a garbled parameter file fails the run} -body {
    run density -vin_fs 0.5 -parameters [file join $scratch parameters_garbled.txt] -dir [file join $scratch front]
} -match glob -result {1 {*c1_f value '4.97e-1x' is not a number}}

test model-8.3 {no parameter file given} -body {
    run pulse -dir [file join $scratch front]
} -match glob -result {1 {model: -parameters and -dir are required
usage: *}}

test model-8.4 {density without its input} -body {
    run density -parameters $idealPath -dir [file join $scratch front]
} -match glob -result {1 {model: density needs -vin_fs*}}

test model-8.5 {unknown option} -body {
    run pulse -parameters $idealPath -dir [file join $scratch front] -taps 8 -clocks 3
} -match glob -result {1 {*unknown option '-clocks'*}}

file delete -force $scratch
cleanupTests
