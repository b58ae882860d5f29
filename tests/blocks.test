# Tests of the block figures and the model's parameter file

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib blocks.tcl]
source [file join $root tests cases make_cases.tcl]

set scratch [cases::scratch]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# numbers and figures
test blocks-1.1 {SPICE numbers, meg against milli} -body {
    list [within [blocks::number 390.625n] 390.625e-9 1e-20] [blocks::number 1meg] \
        [blocks::number 1m] [blocks::number 4.5M] [blocks::number 2u] [blocks::number 100]
} -result {ok 1000000.0 0.001 0.0045000000000000005 2e-6 100.0}

test blocks-1.2 {garbled SPICE number} -body {
    blocks::number 1.2.3n
} -returnCodes error -result {'1.2.3n' is not a SPICE number}

set log {Circuit: OTA1 in its integrator
cm1_error_mv = 2.4401012018e-02
op_ok = 1.0000000000e+00
tc2                 =  8.820767e-07
iavg                =  6.129606e-07 from=  8.812500e-07 to=  3.225055e-06
gain                =  3.601601e+01 from=  1.000000e+02 to=  1.000000e+03
gain                =  3.589663e+01 from=  1.000000e+02 to=  1.000000e+03
v(y1p) = 5.4e-01
delay_ns = nan
skew_ns = 1.2.3
Note: Simulation executed from .control section}

test blocks-1.3 {print and meas lines} -body {
    set figures [blocks::figures $log]
    list [within [blocks::figure $figures iavg] 6.129606e-07 1e-15] [within [blocks::figure $figures tc2] 8.820767e-07 1e-15] \
        [blocks::figure $figures op_ok] [lsort [dict keys $figures]]
} -result {ok ok 1.0 {cm1_error_mv delay_ns gain iavg op_ok skew_ns tc2}}

test blocks-1.4 {figure not printed} -body {
    blocks::figure [blocks::figures $log] gain0_db ota1_swing
} -returnCodes error -result {ota1_swing: gain0_db was not printed}

test blocks-1.5 {figure printed twice} -body {
    blocks::figure [blocks::figures $log] gain
} -returnCodes error -result {gain was printed 2 times}

test blocks-1.6 {figures that are not numbers} -body {
    set figures [blocks::figures $log]
    list [catch {blocks::figure $figures delay_ns} one] $one [catch {blocks::figure $figures skew_ns} two] $two
} -result {1 {delay_ns is 'nan', not a number} 1 {skew_ns is '1.2.3', not a number}}

# conversions
test blocks-2.1 {dB to V/V} -body {
    list [within [blocks::gain 6.0206] 2.0 1e-4] [within [blocks::gain -6.0206] 0.5 1e-4] \
        [within [blocks::gain 36.0201] 63.242 1e-3]
} -result {ok ok ok}

test blocks-2.2 {gain at the swing over the gain at rest, both orders} -body {
    list [within [blocks::ratio 35.0 36.0] 0.891251 1e-6] [within [blocks::ratio 36.0 35.0] 1.122018 1e-6]
} -result {ok ok}

test blocks-2.3 {y1 offset of the two swing points} -body {
    within [blocks::peak 121.24 -121.33] 0.121285 1e-9
} -result ok

test blocks-2.4 {swing points of the wrong sign} -body {
    list [catch {blocks::peak -121.33 121.24} one] $one [catch {blocks::peak 121.24 5.0} two]
} -result {1 {output_up_mv -121.33 and output_down_mv 121.24 do not straddle zero} 1}

test blocks-2.5 {worst and mean of unequal values in both orders} -body {
    list [blocks::larger 4.58e-9 3.82e-9] [blocks::larger 3.82e-9 4.58e-9] \
        [blocks::smaller 0.49 0.30] [blocks::smaller 0.30 0.49] [blocks::mean 147.0 149.0]
} -result {4.58e-9 4.58e-9 0.3 0.3 148.0}

# clip levels
test blocks-3.1 {clip levels of an OTA whose output is the negative of y} -body {
    lassign [blocks::clip [cases::swing [file join $scratch invert.dat] -up 0.5 -down 0.4 -invert 1]] up down
    list [within $up [expr {0.5 / sqrt(2)}] 1e-3] [within $down [expr {-0.4 / sqrt(2)}] 1e-3]
} -result {ok ok}

test blocks-3.2 {the smaller side is the clip level, in both orders} -body {
    lassign [blocks::clip [cases::swing [file join $scratch low_up.dat] -up 0.3 -down 0.5]] up down
    set first [blocks::smaller $up [expr {-$down}]]
    lassign [blocks::clip [cases::swing [file join $scratch low_down.dat] -up 0.5 -down 0.3]] up down
    set second [blocks::smaller $up [expr {-$down}]]
    list [within $first [expr {0.3 / sqrt(2)}] 1e-3] [within $second [expr {0.3 / sqrt(2)}] 1e-3]
} -result {ok ok}

test blocks-3.3 {gain that rises before it falls} -body {
    set path [cases::swing [file join $scratch bump.dat] -up 0.5 -down 0.5 -bump {6.0 0.2 0.03}]
    lassign [blocks::clip $path] up down
    list [within $up [expr {0.5 / sqrt(2)}] 1e-3] [within $down [expr {-0.5 / sqrt(2)}] 1e-3]
} -result {ok ok}

test blocks-3.4 {gain of the wrong sign counts as fallen} -body {
    # Gains at rest are 60 either side. Going up they are 80, then -200;
    # going down 29.13, just under half.
    set rows {{-0.3 -0.3 -0.3 -0.006} {-0.2 -0.2 -0.2 -0.0051} {-0.1 -0.1 -0.1 -0.001666667}
        {0.0 0.0 0.0 0.0} {0.1 0.1 0.1 0.001666667} {0.2 0.2 0.2 0.002916667} {0.3 0.3 0.3 0.002416667}}
    lassign [blocks::clip [cases::write [file join $scratch flip.dat] {v-sweep y output input} $rows]] up down
    list [within $up [expr {0.15 + 0.1 * 50.0 / 280.0}] 1e-5] \
        [within $down [expr {-0.05 - 0.1 * 30.0 / (60.0 - 0.1 / 0.003433333)}] 1e-5]
} -result {ok ok}

test blocks-3.5 {gain that never falls 6 dB} -body {
    blocks::clip [cases::swing [file join $scratch wide.dat] -up 2.0 -down 2.0 -span 0.6]
} -returnCodes error -match glob -result {*wide.dat: the gain does not fall 6 dB above rest within the sweep}

test blocks-3.6 {OTA output of the wrong sign} -body {
    set wave [wave::read [cases::swing [file join $scratch plain.dat]] v-sweep {y output input}]
    set rows {}
    foreach s [wave::scale $wave] y [wave::values $wave y] output [wave::values $wave output] \
            input [wave::values $wave input] {
        lappend rows [list $s $y $output [expr {-$input}]]
    }
    blocks::clip [cases::write [file join $scratch swapped.dat] {v-sweep y output input} $rows]
} -returnCodes error -match glob -result {*swapped.dat: the gain at rest is -60, not positive}

test blocks-3.7 {truncated sweep} -body {
    set good [cases::swing [file join $scratch good.dat]]
    blocks::clip [cases::damage $good [file join $scratch truncated.dat] truncated]
} -returnCodes error -match glob -result {*truncated.dat line *: truncated file*}

# sum node
test blocks-4.1 {ratios and time constants of both inputs} -body {
    set path [cases::sum_steps [file join $scratch sum.dat] -k1 0.226 -k2 0.387 -tau1 4e-9 -tau2 3e-9]
    lassign [blocks::sum $path 8e-9 108e-9 210e-9] k1 tau1 k2 tau2
    list [within $k1 0.226 1e-5] [within $tau1 4e-9 2e-12] [within $k2 0.387 1e-5] [within $tau2 3e-9 2e-12]
} -result {ok ok ok ok}

test blocks-4.2 {larger time constant in both orders} -body {
    set first [blocks::sum [cases::sum_steps [file join $scratch slow1.dat] -tau1 5e-9 -tau2 2e-9] 8e-9 108e-9 210e-9]
    set second [blocks::sum [cases::sum_steps [file join $scratch slow2.dat] -tau1 2e-9 -tau2 5e-9] 8e-9 108e-9 210e-9]
    list [within [blocks::larger [lindex $first 1] [lindex $first 3]] 5e-9 2e-12] \
        [within [blocks::larger [lindex $second 1] [lindex $second 3]] 5e-9 2e-12]
} -result {ok ok}

test blocks-4.3 {sum against its input} -body {
    blocks::sum [cases::sum_steps [file join $scratch against.dat] -k2 -0.387] 8e-9 108e-9 210e-9
} -returnCodes error -match glob -result {*against.dat, y2 step: the sum moves against its input (ratio -0.387)}

test blocks-4.4 {sum ahead of its input} -body {
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend rows [list $t [cases::ramp $t 17e-9 1e-9 0.0226] [cases::ramp $t 20e-9 1e-9 0.1] \
            [cases::ramp $t 150e-9 1e-9 0.1]]
    }
    blocks::sum [cases::write [file join $scratch ahead.dat] {time sum y1 y2} $rows] 8e-9 108e-9 200e-9
} -returnCodes error -match glob -result {*ahead.dat, y1 step: the sum leads its input*}

test blocks-4.5 {input that does not step} -body {
    blocks::sum [cases::sum_steps [file join $scratch flat.dat] -dy 0.1] 8e-9 9e-9 210e-9
} -returnCodes error -match glob -result {*flat.dat, y1 step: the input does not step*}

# each deck's figures as parameters
proc agree {pairs expected} {
    set result {}
    foreach {name value} $pairs {expectedName expectedValue} $expected {
        if {$name ne $expectedName || abs($value - $expectedValue) > 1e-6 * abs($expectedValue)} {
            lappend result "$name $value, expected $expectedName $expectedValue"
        }
    }
    return [expr {[llength $result] ? $result : "ok"}]
}

test blocks-5.1 {resistors and capacitors, means of both sides} -body {
    agree [blocks::passives [blocks::figures {rin_p_ohm = 147103
rin_n_ohm = 147105
rdac_p_ohm = 196137
rdac_n_ohm = 196139
rpd1_ohm = 975330
rzero1_p_ohm = 5705.95
rzero1_n_ohm = 5705.87
c1_p_f = 5.44693E-11
c1_n_f = 5.44699E-11
cvg1_p_f = 1.14479E-12
cvg1_n_f = 1.1459E-12
r2_p_ohm = 545067
r2_n_ohm = 545069
rpd2_ohm = 8593470
c2_p_f = 2.20384E-12
c2_n_f = 2.20386E-12}]] {rin_ohm 147104 rdac_ohm 196138 rpd1_ohm 975330 rzero1_ohm 5705.91
        c1_f 5.44696e-11 cvg1_f 1.145345e-12 r2_ohm 545068 rpd2_ohm 8593470 c2_f 2.20385e-12}
} -result ok

test blocks-5.2 {resistor of the wrong sign} -body {
    blocks::passives [blocks::figures {rin_p_ohm = 147103
rin_n_ohm = -147105}]
} -returnCodes error -result {rc: rin_ohm is -1}

test blocks-5.3 {OTA gain, GBW from MHz and phase margin} -body {
    agree [blocks::ota 2 35.8851 22.1506 87.076] {ota2_gain_db 35.8851 a2_gain 62.26658 gbw2_hz 22.1506e6 pm2_deg 87.076}
} -result ok

test blocks-5.4 {OTA1 gain at the swing points over the gain at rest} -body {
    agree [blocks::compression [blocks::figures {gain0_db = 36.016
gain_up_db = 35.897
gain_down_db = 35.947
output_up_mv = 121.24
output_down_mv = -121.33
compression_db = 0.1194}]] {ota1_compression_db 0.1194 ota1_gain_up 0.986393 ota1_gain_down 0.992088 ota1_peak_v 0.121285}
} -result ok

test blocks-5.5 {clip levels and the smaller side} -body {
    list [agree [blocks::swing 1 0.49 -0.45] {ota1_clip_up_v 0.49 ota1_clip_down_v -0.45 ota1_swing_v 0.45}] \
        [agree [blocks::swing 2 0.29 -0.31] {ota2_clip_up_v 0.29 ota2_clip_down_v -0.31 ota2_swing_v 0.29}]
} -result {ok ok}

test blocks-5.6 {sum figures, the larger time constant in both orders} -body {
    list [agree [blocks::sum_figures 0.226 4.6e-9 0.387 3.8e-9] {sum_k1 0.226 sum_k2 0.387 sum_tau1_s 4.6e-9 sum_tau2_s 3.8e-9 sum_tau_s 4.6e-9}] \
        [agree [blocks::sum_figures 0.226 3.8e-9 0.387 4.6e-9] {sum_k1 0.226 sum_k2 0.387 sum_tau1_s 3.8e-9 sum_tau2_s 4.6e-9 sum_tau_s 4.6e-9}]
} -result {ok ok}

test blocks-5.7 {comparator delays from ns, offset and hysteresis from mV} -body {
    set figures [blocks::figures {delay_rise_ns = 10.1081
delay_fall_ns = 9.637
offset_mv = -12
hysteresis_mv = 1}]
    list [agree [blocks::delay $figures cmp_delay_s] {cmp_delay_rise_s 10.1081e-9 cmp_delay_fall_s 9.637e-9 cmp_delay_s 9.87255e-9}] \
        [agree [blocks::delay $figures cmp_delay_10mv_s] {cmp_delay_10mv_s 9.87255e-9}] \
        [agree [blocks::comparator $figures] {cmp_offset_v -0.012 cmp_hysteresis_v 0.001}]
} -result {ok ok ok}

test blocks-5.8 {DAC delays from the q edge} -body {
    agree [blocks::dac [blocks::figures {t_q                 =  4.414800e-07
t_p                 =  4.417100e-07
t_n                 =  4.417400e-07
ron_ohm = 492.1
edge_rise_s = 1.40e-10
edge_fall_s = 1.50e-10}]] {dac_delay_rise_s 2.3e-10 dac_delay_fall_s 2.6e-10 dac_edge_rise_s 1.4e-10
        dac_edge_fall_s 1.5e-10 dac_edge_s 1.45e-10 dac_ron_ohm 492.1}
} -result ok

test blocks-5.9 {DAC leg before its q edge} -body {
    blocks::dac [blocks::figures {t_q = 4.4148e-07
t_p = 4.4171e-07
t_n = 4.4100e-07
ron_ohm = 492.1
edge_rise_s = 1.40e-10
edge_fall_s = 1.50e-10}]
} -returnCodes error -result {dac: dac_delay_fall_s is -4.8e-10}

test blocks-5.10 {noise from uVrms} -body {
    agree [blocks::noise [blocks::figures "vin_uvrms = 18.893\nonoise_total = 0.000287"]] {noise_vin_vrms 18.893e-6 noise_band_hz 19980}
} -result ok

# decks
set deck {Test deck
.param od=1m
.param span=40.5m
.param spanner=2
* comment
.control
run
.endc
.end}

test blocks-6.1 {deck under the header and the cells} -body {
    blocks::compose $deck /run/header.spice /run/cells.spice -params {span 4.5m} -options "klu noopiter" \
        -append ".control\nprint x\n.endc"
} -result {Test deck
.include /run/header.spice
.include /run/cells.spice
.options klu noopiter
.param od=1m
.param span=4.5m
.param spanner=2
* comment
.control
run
.endc
.control
print x
.endc
.end
}

test blocks-6.2 {parameter the deck lacks} -body {
    blocks::compose $deck h c -params {nramp 9}
} -returnCodes error -result {the deck has 0 .param lines for nramp, expected one}

test blocks-6.3 {deck without a title line} -body {
    blocks::compose "* no title\n.end" h c
} -returnCodes error -result {the deck has no title line}

# ngspice keeps the last definition of a parameter, so a deck that
# defines the condition twice must not run at all
test blocks-6.5 {a parameter the deck defines twice} -body {
    blocks::compose "DIALOOP modulator\n.param vin_fs=0.5\n.param vin_fs=0.25\n.end" h c -params {vin_fs -0.5}
} -returnCodes error -result {the deck has 2 .param lines for vin_fs, expected one}

test blocks-6.4 {control lines with no .end to go before} -body {
    blocks::compose "Title\nr1 a 0 1k" h c -append "print x"
} -returnCodes error -result {the deck has no .end line}

# integrator step: y1 = (t + w T)/T while the pulse lasts, 1 after it
proc step_case {weight {period 400e-9}} {
    set times {}
    set y1 {}
    for {set n -20} {$n <= 1500} {incr n} {
        set t [expr {$n * 1e-9}]
        if {$t <= 0} {
            set y 0.0
        } elseif {$t < $period} {
            set y [expr {($t + $weight * $period) / $period}]
        } else {
            set y 1.0
        }
        lappend times $t
        lappend y1 $y
    }
    return [list $times $y1]
}

foreach weight {0.25 -0.1} {
    test blocks-9.1.$weight "step weight $weight, known answer" -body {
        lassign [step_case $weight] times y1
        format %.6f [blocks::step_weight $times $y1 0.0 400e-9]
    } -result [format %.6f $weight]
}

test blocks-9.2 {step weight, sign of y1 does not matter} -body {
    lassign [step_case 0.25] times y1
    format %.6f [blocks::step_weight $times [lmap y $y1 {expr {-$y}}] 0.0 400e-9]
} -result 0.250000

test blocks-9.3 {no ramp is an error} -body {
    lassign [step_case 0.25] times y1
    blocks::step_weight $times [lmap y $y1 {expr {$y > 0 ? 1.0 : 0.0}}] 0.0 400e-9
} -returnCodes error -match glob -result {y1 ramps by 0 of*}

test blocks-9.4 {waveform too short} -body {
    lassign [step_case 0.25] times y1
    blocks::step_weight [lrange $times 0 500] [lrange $y1 0 500] 0.0 400e-9
} -returnCodes error -match glob -result {instant * lies outside the waveform}

test blocks-9.5 {step file: weight after q falls} -body {
    lassign [step_case 0.25] times y1
    set path [file join $scratch step.txt]
    set rows {}
    foreach t $times y $y1 {
        lappend rows [list [expr {$t + 100e-9}] [expr {$t < 0 ? 1.2 : 0.0}] $y]
    }
    cases::write $path {time q y1} $rows
    lassign [blocks::integrator $path 400e-9 1.2] name weight
    list $name [format %.2f $weight]
} -result {integ1_step 0.25}

test blocks-9.6 {step file where q never falls} -body {
    set path [file join $scratch flat.txt]
    cases::write $path {time q y1} {{0 1.2 0} {1e-6 1.2 0}}
    blocks::integrator $path 400e-9 1.2
} -returnCodes error -match glob -result {*q never falls through 0.6 V}

# parameter file
set contract {vdd_v temp_c tclk_s rsrc_ohm rin_ohm rdac_ohm rpd1_ohm rzero1_ohm c1_f cvg1_f
    r2_ohm rpd2_ohm c2_f a1_gain gbw1_hz pm1_deg integ1_step ota1_gain_up ota1_gain_down ota1_peak_v
    ota1_swing_v a2_gain gbw2_hz pm2_deg ota2_swing_v sum_k1 sum_k2 sum_tau_s cmp_delay_s
    cmp_delay_10mv_s cmp_delay_100mv_s cmp_offset_v cmp_hysteresis_v dac_delay_rise_s
    dac_delay_fall_s dac_edge_s dac_ron_ohm noise_vin_vrms noise_band_hz}

proc pairs {{skip ""}} {
    set result {}
    set index 1
    foreach name $::contract {
        if {$name ne $skip} {
            lappend result $name [expr {$index * 1.5e-3}]
        }
        incr index
    }
    return $result
}

# name = value lines of a written file, comments and blank lines left out
proc parse {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set result {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lassign [split $line =] name value
        lappend result [string trim $name] [string trim $value]
    }
    return [list [lindex $lines 0] $result]
}

test blocks-7.1 {the contract's names in order} -body {
    expr {[blocks::names] eq [lrange $contract 0 end]}
} -result 1

test blocks-7.2 {every name once, heading first} -body {
    set path [blocks::write [file join $scratch parameters.txt] \
        "generated by scripts/blocks.tcl at corner ss, VDD 1.08 V, 0 C" [pairs] {"SI units."}]
    lassign [parse $path] heading values
    set expected [pairs]
    set same 1
    foreach {name value} $values {expectedName expectedValue} $expected {
        if {$name ne $expectedName || abs($value - $expectedValue) > 1e-9 * abs($expectedValue)} {
            set same 0
        }
    }
    list $heading [expr {[llength $values] / 2}] $same
} -result {{# generated by scripts/blocks.tcl at corner ss, VDD 1.08 V, 0 C} 39 1}

test blocks-7.3 {missing name, and no file left behind} -body {
    set path [file join $scratch missing.txt]
    list [catch {blocks::write $path heading [pairs c1_f]} message] $message [file exists $path]
} -result {1 {missing parameters: c1_f} 0}

test blocks-7.4 {unknown name} -body {
    blocks::write [file join $scratch unknown.txt] heading [concat [pairs] c3_f 1e-12]
} -returnCodes error -result {unknown parameter c3_f}

test blocks-7.5 {name given twice} -body {
    blocks::write [file join $scratch twice.txt] heading [concat [pairs] c1_f 1e-12]
} -returnCodes error -result {parameter c1_f given twice}

test blocks-7.6 {values that are not numbers} -body {
    set results {}
    foreach bad {nan inf 1.2.3 {} 5p} {
        set values [pairs]
        lset values [expr {[lsearch -exact $values sum_k1] + 1}] $bad
        catch {blocks::write [file join $scratch bad.txt] heading $values} message
        lappend results $message
    }
    list $results [file exists [file join $scratch bad.txt]]
} -result {{{parameter sum_k1 is 'nan', not a number} {parameter sum_k1 is 'inf', not a number} {parameter sum_k1 is '1.2.3', not a number} {parameter sum_k1 is '', not a number} {parameter sum_k1 is '5p', not a number}} 0}

# front end with a stand-in for ngspice
proc front_end {text code} {
    set fake [cases::fake_ngspice [file join $::scratch fake[incr ::fakes]] $text $code]
    set run [file join $::scratch run$::fakes]
    file mkdir $run
    set saved $::env(PATH)
    array set environment {SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_SEED {}}
    set environment(SIGNOFF_DIR) $run
    set environment(SIGNOFF_HEADER) [file join $run header.spice]
    set environment(SIGNOFF_NETLIST) [file join $run cells.spice]
    foreach {name value} [array get environment] {
        set ::env($name) $value
    }
    set ::env(PATH) $fake:$saved
    set status [catch {exec [info nameofexecutable] [file join $::root scripts blocks.tcl] 2>@1} output options]
    set ::env(PATH) $saved
    foreach name [array names environment] {
        unset ::env($name)
    }
    regsub {\nchild process exited abnormally$} $output {} output
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code [lindex [split [string trim $output] "\n"] end] [file exists [file join $run parameters.txt]]]
}
set fakes 0

test blocks-8.1 {simulator that fails} -body {
    front_end "" 1
} -match glob -result {1 {blocks: rc: ngspice failed *} 0}

test blocks-8.2 {operating-point check that fails} -body {
    front_end "op_ok = 0" 1
} -result {1 {blocks: rc: operating-point check failed (op_ok = 0)} 0}

test blocks-8.3 {figure the deck did not print} -body {
    front_end "rin_p_ohm = 135000\nrin_n_ohm = 135000" 0
} -result {1 {blocks: rc: rdac_p_ohm was not printed} 0}

test blocks-8.4 {outside signoff} -body {
    set status [catch {exec [info nameofexecutable] [file join $root scripts blocks.tcl] 2>@1} output]
    list $status [string trim [regsub {\nchild process exited abnormally$} $output {}]]
} -result {1 {blocks: SIGNOFF_DIR is not set; run this as the blocks bench under signoff}}

file delete -force $scratch
cleanupTests
