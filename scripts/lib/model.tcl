# Real-number model of the modulator: its parameter file, its runs in Icarus
# and the figures taken from them

source [file join [file dirname [info script]] spectrum.tcl]
source [file join [file dirname [info script]] blocks.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # every name of the parameter file, as the block benches write it
    variable names $::blocks::parameters

    # Ranges. The rest (temp_c, cmp_offset_v, cmp_hysteresis_v) may take any sign.
    variable positive {
        vdd_v tclk_s rin_ohm rdac_ohm rpd1_ohm c1_f r2_ohm rpd2_ohm c2_f
        a1_gain gbw1_hz ota1_gain_up ota1_gain_down ota1_peak_v ota1_swing_v
        a2_gain gbw2_hz ota2_swing_v sum_k1 sum_k2 noise_band_hz
    }
    variable nonnegative {
        rsrc_ohm rzero1_ohm cvg1_f sum_tau_s cmp_delay_s cmp_delay_10mv_s cmp_delay_100mv_s
        dac_delay_rise_s dac_delay_fall_s dac_edge_s dac_ron_ohm noise_vin_vrms
    }
    variable angles {pm1_deg pm2_deg}

    variable pi [expr {acos(-1)}]
}

# Parameters from a file of name = value lines, as a dict. Any missing,
# repeated, unknown or garbled entry is an error, and there are no defaults.
proc model::read_parameters {path} {
    variable names
    variable positive
    variable nonnegative
    variable angles
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no readable parameter file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$path: truncated file, the last line has no line end"
    }

    set parameters {}
    set lines {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path line $number: '$line' is not a name = value line"
        }
        if {$name ni $names} {
            error "$path line $number: unknown parameter '$name'"
        }
        if {[dict exists $lines $name]} {
            error "$path line $number: $name given again, first on line [dict get $lines $name]"
        }
        if {![model::IsNumber $value]} {
            error "$path line $number: $name value '$value' is not a number"
        }
        dict set lines $name $number
        dict set parameters $name [expr {double($value)}]
    }

    set missing {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "$path: missing [join $missing {, }]"
    }

    foreach name $positive {
        if {[dict get $parameters $name] <= 0} {
            error "$path line [dict get $lines $name]: $name must be positive"
        }
    }
    foreach name $nonnegative {
        if {[dict get $parameters $name] < 0} {
            error "$path line [dict get $lines $name]: $name must not be negative"
        }
    }
    foreach name $angles {
        set value [dict get $parameters $name]
        if {$value <= 0 || $value >= 180} {
            error "$path line [dict get $lines $name]: $name must lie between 0 and 180 degrees"
        }
    }
    return $parameters
}

proc model::IsNumber {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]
        && ![string match -nocase 0x* [string trimleft $value +-]]}]
}

# Complex arithmetic on {re im}
proc model::Divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Divider from OTA1's output through C1 and the zero resistor to the virtual
# ground, and the admittance of that branch, at one frequency
proc model::Ota1Network {parameters frequency} {
    variable pi
    dict with parameters {}
    set w [expr {2 * $pi * $frequency}]
    set conductance [expr {1.0 / ($rsrc_ohm + $rin_ohm) + 1.0 / ($rdac_ohm + $dac_ron_ohm) + 1.0 / $rpd1_ohm}]
    set node [model::Divide {1.0 0.0} [list $conductance [expr {$w * $cvg1_f}]]]
    lassign $node re im
    set branch [list [expr {$rzero1_ohm + $re}] [expr {$im - 1.0 / ($w * $c1_f)}]]
    return [list [model::Divide $node $branch] [model::Divide {1.0 0.0} $branch]]
}

# OTA1's loop gain in the model's first integrator, broken at the OTA's
# output as ota1_ac breaks it: gm times the output node's impedance (its
# capacitance, the loads' conductance gm/a1_gain and the branch through C1)
# times the divider to the virtual ground
proc model::ota1_loop_gain {parameters gm co frequency} {
    variable pi
    lassign [model::Ota1Network $parameters $frequency] divider branch
    lassign $branch gre gim
    set w [expr {2 * $pi * $frequency}]
    set admittance [list [expr {$gm / [dict get $parameters a1_gain] + $gre}] [expr {$w * $co + $gim}]]
    lassign [model::Divide $divider $admittance] re im
    return [list [expr {$gm * $re}] [expr {$gm * $im}]]
}

proc model::PhaseMargin {gain} {
    variable pi
    lassign $gain re im
    return [expr {180.0 + atan2($im, $re) * 180.0 / $pi}]
}

# OTA1's transconductance and output capacitance. gm1 gives the model's
# integrator the measured step weight. Well after OTA1 settles, a current i
# into the virtual ground gives y1 = i (t/C1 + Rz - k/gm) / a, with
#   k = (1 + Co/C1) (1 + Cvg/C1),   a = 1 + (1 + Cvg/C1)/a1,
# so the weight is (Rz - k/(a gm)) C1/T. Co then puts the loop gain's unity
# crossing at gbw1_hz. Co enters k, so the two are solved in turn until they
# settle. pm1_deg is left to the network, and the runner reports the model's.
proc model::fit_ota1 {parameters} {
    variable pi
    dict with parameters {}
    set w [expr {2 * $pi * $gbw1_hz}]
    lassign [model::Ota1Network $parameters $gbw1_hz] divider branch
    lassign $divider dre dim
    lassign $branch bre bim
    set node [expr {1.0 + $cvg1_f / $c1_f}]
    set scale [expr {1.0 + $node / $a1_gain}]
    set resistance [expr {$rzero1_ohm - $integ1_step * $tclk_s / $c1_f}]
    if {$resistance <= 0} {
        error [format "integ1_step %.4g is out of reach of the model's first integrator with rzero1_ohm %.4g and c1_f %.4g, whose weight stays below rzero1_ohm c1_f/tclk_s" \
            $integ1_step $rzero1_ohm $c1_f]
    }
    set co 0.0
    for {set pass 0} {$pass < 50} {incr pass} {
        set gm [expr {(1.0 + $co / $c1_f) * $node / ($scale * $resistance)}]
        set reach [expr {($gm * hypot($dre, $dim)) ** 2 - ($gm / $a1_gain + $bre) ** 2}]
        if {$reach <= 0} {
            break
        }
        set next [expr {(sqrt($reach) - $bim) / $w}]
        if {$next < 0} {
            break
        }
        if {abs($next - $co) <= 1e-9 * $next} {
            set co $next
            set gm [expr {(1.0 + $co / $c1_f) * $node / ($scale * $resistance)}]
            return [dict create gm1_s $gm co1_f $co]
        }
        set co $next
    }
    error [format "gbw1_hz %.4g is out of reach of the model's first integrator with integ1_step %.4g, cvg1_f %.4g and rzero1_ohm %.4g" \
        $gbw1_hz $integ1_step $cvg1_f $rzero1_ohm]
}

# Step weight of the model's own first integrator, measured as the bench
# measures the transistors'
proc model::integrator_step {program parameters path {substeps 256}} {
    set settings [dict create mode integrator out $path clocks 4 substeps $substeps]
    model::run $program $parameters $settings
    set channel [open $path r]
    set times {0.0}
    set y1 {0.0}
    foreach line [split [string trim [read $channel]] "\n"] {
        lassign $line time value
        lappend times $time
        lappend y1 $value
    }
    close $channel
    set period [dict get $parameters tclk_s]
    if {[lindex $times end] < 2.0 * $period} {
        error "$path ends at [lindex $times end] s, short of two clocks"
    }
    # Before the pulse the model is at rest, so its first sample stands at
    # the q edge and the record starts there.
    set times [linsert $times 0 -$period]
    set y1 [linsert $y1 0 0.0]
    return [blocks::step_weight $times $y1 0.0 $period]
}

# The model's run-time arguments: every parameter, OTA1's fit and the settings
proc model::Arguments {parameters settings} {
    set arguments {}
    dict for {name value} [dict merge $parameters [model::fit_ota1 $parameters]] {
        lappend arguments [format "+%s=%.17g" $name $value]
    }
    dict for {name value} $settings {
        lappend arguments "+$name=$value"
    }
    return $arguments
}

# Compiles the model into the run folder
proc model::compile {folder} {
    variable root
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "iverilog and vvp are not on the PATH"
    }
    file mkdir $folder
    set sources [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
    if {![llength $sources]} {
        error "no model sources in [file join $root model]"
    }
    set program [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} output]} {
        error "iverilog failed: $output"
    }
    return $program
}

# Runs the compiled model and returns the figures it prints as a dict
proc model::run {program parameters settings} {
    set status [catch {exec vvp -n $program {*}[model::Arguments $parameters $settings] 2>@1} output]
    if {$status || ![regexp -line {^model: done$} $output]} {
        set lines [split [string trim $output] "\n"]
        error "the model failed: [join [lrange $lines end-4 end] { / }]"
    }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# Closed loop: a DC level and up to two tones, each {amplitude frequency}
# with amplitudes as fractions of full scale. Returns the bits and the
# largest |y1| and |y2|.
proc model::loop {program parameters path args} {
    set options [dict merge {
        -clocks 288 -substeps 32 -dc 0 -tones {} -noise 0 -seed 1
    } $args]
    dict for {key value} $options {
        if {$key ni {-clocks -substeps -dc -tones -noise -seed}} {
            error "unknown option '$key'"
        }
    }
    set tones [dict get $options -tones]
    if {[llength $tones] > 2} {
        error "the model takes two tones at most"
    }
    lassign [concat $tones {{0 0} {0 0}}] first second
    set settings [dict create mode loop out $path \
        clocks [dict get $options -clocks] substeps [dict get $options -substeps] \
        dc [dict get $options -dc] noise [dict get $options -noise] seed [dict get $options -seed] \
        amplitude1 [lindex $first 0] frequency1 [lindex $first 1] \
        amplitude2 [lindex $second 0] frequency2 [lindex $second 1]]
    set figures [model::run $program $parameters $settings]
    set bits [spectrum::read_bits $path]
    if {[llength $bits] != [dict get $options -clocks]} {
        error "$path holds [llength $bits] bits, expected [dict get $options -clocks]"
    }
    return [dict merge $figures [dict create bits $bits]]
}

# Loop opened after the comparator: the sum node at each clock edge after
# one clock of DAC pulse, in volts for a unit DAC step
proc model::pulse {program parameters path {taps 8} {substeps 32}} {
    set settings [dict create mode pulse out $path clocks [expr {$taps + 2}] substeps $substeps]
    model::run $program $parameters $settings
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set expected 1
    foreach line [split [string trim $text] "\n"] {
        if {[llength $line] != 2 || [lindex $line 0] != $expected || ![model::IsNumber [lindex $line 1]]} {
            error "$path: '$line' is not tap $expected"
        }
        lappend result [lindex $line 1]
        incr expected
    }
    if {[llength $result] != $taps} {
        error "$path holds [llength $result] taps, expected $taps"
    }
    return $result
}

# Sampled pulse response of the loop filter of NTF = (1 - z^-1)^2 with an
# NRZ DAC, L(z) = (2 z^-1 - z^-2)/(1 - z^-1)^2: taps 2, 3, 4, ...
proc model::ideal_taps {count} {
    set result {}
    for {set n 1} {$n <= $count} {incr n} {
        lappend result [expr {$n + 1.0}]
    }
    return $result
}

# Largest |h[n]/(s h_ideal[n]) - 1| in percent over the first six taps. A
# one-bit quantiser ignores any positive scale of the loop filter, so s is
# the least-squares scale over those taps. A scale that is not positive
# means that the loop feeds back with the wrong sign.
proc model::pulse_error {taps {count 6}} {
    if {[llength $taps] < $count} {
        error "need $count taps, got [llength $taps]"
    }
    set taps [lrange $taps 0 [expr {$count - 1}]]
    set ideal [model::ideal_taps $count]
    set cross 0.0
    set square 0.0
    foreach tap $taps reference $ideal {
        if {![model::IsNumber $tap]} {
            error "tap '$tap' is not a number"
        }
        set cross [expr {$cross + $tap * $reference}]
        set square [expr {$square + $reference * $reference}]
    }
    set scale [expr {$cross / $square}]
    if {$scale <= 0} {
        error "the pulse response has the opposite sign to the ideal loop filter (scale $scale)"
    }
    set worst 0.0
    set where 0
    set n 0
    foreach tap $taps reference $ideal {
        incr n
        set error [expr {100.0 * abs($tap / ($scale * $reference) - 1.0)}]
        if {$error > $worst || $where == 0} {
            set worst $error
            set where $n
        }
    }
    return [dict create tap_error_pct $worst worst_tap $where scale $scale]
}

# Band of an analysis in bins, as spectrum::analyse takes it
proc model::Band {points osr rate low} {
    set spacing [expr {$rate / $points}]
    set top [expr {$points / (2 * $osr)}]
    set bottom [expr {max($spectrum::dcBins, int(ceil($low / $spacing - 1e-9)))}]
    return [list $bottom $top]
}

proc model::KernelPower {power centre} {
    set total 0.0
    foreach bin [spectrum::Kernel $centre] {
        set total [expr {$total + [lindex $power $bin]}]
    }
    return $total
}

# Power that a full-scale sine puts into its kernel
proc model::FullScale {points} {
    set energy 0.0
    foreach weight [spectrum::window $points] {
        set energy [expr {$energy + $weight * $weight}]
    }
    return [expr {$points * $energy / 4.0}]
}

# SNDR of a tone at a known bin, for levels where the tone need not be the
# largest component: its kernel over every other in-band bin
proc model::sndr_at_bin {samples bin args} {
    set options [dict merge {-osr 64 -rate 2.56e6 -low 20.0} $args]
    set points [llength $samples]
    lassign [model::Band $points [dict get $options -osr] [dict get $options -rate] [dict get $options -low]] bottom top
    if {$bin - $spectrum::halfWidth < $bottom || $bin + $spectrum::halfWidth > $top} {
        error "tone bin $bin and its kernel must lie in the band, bins $bottom to $top"
    }
    set power [spectrum::power $samples]
    set signal [model::KernelPower $power $bin]
    set rest 0.0
    for {set k $bottom} {$k <= $top} {incr k} {
        if {abs($k - $bin) > $spectrum::halfWidth} {
            set rest [expr {$rest + [lindex $power $k]}]
        }
    }
    return [spectrum::Decibel SNDR $signal $rest]
}

# Dynamic range from a sweep {level sndr level sndr ...}: minus the level
# where SNDR crosses 0 dB, interpolated between the two levels around the
# lowest crossing. Where even the lowest level is above 0 dB, the crossing
# is extrapolated from it along 1 dB/dB.
proc model::dynamic_range {sweep} {
    if {[llength $sweep] < 4 || [llength $sweep] % 2} {
        error "expected two level and SNDR pairs or more, got '$sweep'"
    }
    set pairs {}
    foreach {level sndr} $sweep {
        density::CheckNumber level $level
        density::CheckNumber SNDR $sndr
        lappend pairs [list $level $sndr]
    }
    set pairs [lsort -real -index 0 $pairs]
    lassign [lindex $pairs 0] lowest first
    if {$first >= 0} {
        return [dict create dr_db [expr {$first - $lowest}] extrapolated 1 level $lowest]
    }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair level sndr
        if {$sndr >= 0} {
            set crossing [expr {$lowest + (0.0 - $first) * ($level - $lowest) / ($sndr - $first)}]
            return [dict create dr_db [expr {-$crossing}] extrapolated 0 level $crossing]
        }
        set lowest $level
        set first $sndr
    }
    error "SNDR stays below 0 dB up to [lindex $pairs end 0] dBFS"
}

# Two tones: their levels in dBFS, and the largest second- and third-order
# products in band in dBc under the weaker tone
proc model::twotone {samples first second args} {
    set options [dict merge {-osr 64 -rate 2.56e6 -low 20.0} $args]
    set points [llength $samples]
    lassign [model::Band $points [dict get $options -osr] [dict get $options -rate] [dict get $options -low]] bottom top
    set width $spectrum::halfWidth
    foreach bin [list $first $second] {
        if {$bin - $width < $bottom || $bin + $width > $top} {
            error "tone bin $bin and its kernel must lie in the band, bins $bottom to $top"
        }
    }
    if {abs($second - $first) <= 2 * $width} {
        error "tones at bins $first and $second overlap"
    }
    set products(2) [list [expr {abs($second - $first)}] [expr {$first + $second}]]
    set products(3) [list [expr {2 * $first - $second}] [expr {2 * $second - $first}]]
    set power [spectrum::power $samples]
    set fullScale [model::FullScale $points]
    set tone1 [model::KernelPower $power $first]
    set tone2 [model::KernelPower $power $second]
    set weaker [expr {min($tone1, $tone2)}]
    set result [dict create \
        tone1_dbfs [spectrum::Decibel "tone level" $tone1 $fullScale] \
        tone2_dbfs [spectrum::Decibel "tone level" $tone2 $fullScale]]
    foreach order {2 3} {
        set largest ""
        foreach bin $products($order) {
            if {$bin - $width < $bottom || $bin + $width > $top} {
                continue
            }
            foreach tone [list $first $second] {
                if {abs($bin - $tone) <= 2 * $width} {
                    error "product of order $order at bin $bin overlaps the tone at bin $tone"
                }
            }
            set product [model::KernelPower $power $bin]
            if {$largest eq "" || $product > $largest} {
                set largest $product
                set where $bin
            }
        }
        if {$largest eq ""} {
            error "no product of order $order falls in band"
        }
        dict set result im${order}_dbc [spectrum::Decibel "IM$order" $largest $weaker]
        dict set result im${order}_bin $where

        # noise floor beside the product, from whole kernels clear of every tone and product
        set taken [concat $first $second $products(2) $products(3)]
        set floor 0.0
        set kernels 0
        foreach offset {-14 -7 7 14} {
            set centre [expr {$where + $offset}]
            if {$centre - $width < $bottom || $centre + $width > $top} {
                continue
            }
            set clear 1
            foreach bin $taken {
                if {abs($centre - $bin) <= 2 * $width} {
                    set clear 0
                }
            }
            if {$clear} {
                set floor [expr {$floor + [model::KernelPower $power $centre]}]
                incr kernels
            }
        }
        if {$kernels} {
            dict set result im${order}_floor_dbc [spectrum::Decibel "floor" [expr {$floor / $kernels}] $weaker]
        }
    }
    return $result
}

# Writes a table of rows under a header line of names
proc model::write_table {path names rows} {
    set channel [open $path w]
    puts $channel "# [join $names { }]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel
    return $path
}

proc model::Note {message} {
    puts stderr "model: $message"
}

# Settings shared by the subcommands, checked
proc model::Settings {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "options come in pairs, got '$arguments'"
    }
    set options [dict merge $defaults $arguments]
    dict for {key value} $options {
        if {![dict exists $defaults $key]} {
            error "unknown option '$key', expected [join [dict keys $defaults] {, }]"
        }
        if {$value eq ""} {
            error "option $key needs a value"
        }
    }
    foreach key {-substeps -seed} {
        if {[dict exists $options $key]} {
            set value [dict get $options $key]
            if {![string is integer -strict $value] || $value < 1} {
                error "$key '$value' is not a positive whole number"
            }
        }
    }
    if {[dict exists $options -noise] && [dict get $options -noise] ni {on off}} {
        error "-noise '[dict get $options -noise]' is neither on nor off"
    }
    return $options
}

proc model::NoiseFlag {options} {
    return [expr {[dict get $options -noise] eq "on"}]
}

# Ones-density at a DC input, windowed as the transistor tran bench does
proc model::density_figures {program parameters folder vin args} {
    set options [model::Settings $args {-substeps 32 -seed 1 -noise off -clocks 288 -window 256}]
    density::CheckNumber vin_fs $vin
    set clocks [dict get $options -clocks]
    set window [dict get $options -window]
    if {$window > $clocks} {
        error "a window of $window clocks does not fit in $clocks"
    }
    set run [model::loop $program $parameters [file join $folder density.bits] \
        -clocks $clocks -substeps [dict get $options -substeps] -dc $vin \
        -noise [model::NoiseFlag $options] -seed [dict get $options -seed]]
    set bits [lrange [dict get $run bits] end-[expr {$window - 1}] end]
    set density [density::window $bits]
    return [dict create density_model $density density_error_pct [density::error_pct $density $vin] \
        y1_peak_v [dict get $run y1_peak_v] y2_peak_v [dict get $run y2_peak_v]]
}

# One record of a tone, analysed as the transistor spectrum is
proc model::tone_figures {program parameters folder args} {
    set options [model::Settings $args {
        -substeps 32 -seed 1 -noise on -bin 137 -points 65536 -settle 512 -level -6.02
    }]
    set rate [expr {1.0 / [dict get $parameters tclk_s]}]
    set settle [dict get $options -settle]
    set points [dict get $options -points]
    set bin [dict get $options -bin]
    set tone [list [expr {10 ** ([dict get $options -level] / 20.0)}] [expr {$bin * $rate / $points}]]
    set run [model::loop $program $parameters [file join $folder sndr.bits] \
        -clocks [expr {$settle + $points}] -tones [list $tone] -substeps [dict get $options -substeps] \
        -noise [model::NoiseFlag $options] -seed [dict get $options -seed]]
    set result [spectrum::bits [dict get $run bits] -settle $settle -points $points -bin $bin -rate $rate]
    dict set result y1_peak_v [dict get $run y1_peak_v]
    dict set result y2_peak_v [dict get $run y2_peak_v]
    return $result
}

# The -6.02 dBFS tone, then the amplitude sweep for the dynamic range. The
# sweep's records are shorter, so that the whole run stays within minutes.
proc model::sndr_figures {program parameters folder args} {
    set options [model::Settings $args {
        -substeps 32 -seed 1 -noise on -bin 137 -points 65536 -settle 512 -level -6.02
        -sweep_bin 35 -sweep_points 16384 -levels {-100 -90 -80 -70 -60 -50 -40 -30 -20 -10}
    }]
    set rate [expr {1.0 / [dict get $parameters tclk_s]}]
    set settle [dict get $options -settle]
    set common [list -substeps [dict get $options -substeps] -noise [dict get $options -noise] \
        -seed [dict get $options -seed] -settle $settle]
    set level [dict get $options -level]
    set result [model::tone_figures $program $parameters $folder {*}$common -level $level \
        -bin [dict get $options -bin] -points [dict get $options -points]]

    # sweep; the main record gives the point at its own level
    set points [dict get $options -sweep_points]
    set bin [dict get $options -sweep_bin]
    set sweep [list $level [dict get $result sndr_db]]
    foreach step [dict get $options -levels] {
        density::CheckNumber level $step
        set tone [list [expr {10 ** ($step / 20.0)}] [expr {$bin * $rate / $points}]]
        set run [model::loop $program $parameters [file join $folder sweep.bits] \
            -clocks [expr {$settle + $points}] -tones [list $tone] -substeps [dict get $options -substeps] \
            -noise [model::NoiseFlag $options] -seed [dict get $options -seed]]
        set samples [lmap bit [lrange [dict get $run bits] $settle end] {expr {2 * $bit - 1}}]
        lappend sweep $step [model::sndr_at_bin $samples $bin -rate $rate]
    }
    set rows {}
    foreach {step sndr} $sweep {
        lappend rows [list $step $sndr]
    }
    model::write_table [file join $folder sndr_sweep.txt] {level_dbfs sndr_db} [lsort -real -index 0 $rows]
    set range [model::dynamic_range $sweep]
    dict set result dr_db [dict get $range dr_db]
    dict set result dr_extrapolated [dict get $range extrapolated]
    return $result
}

# SNDR at the -6.02 dBFS tone with the sub-step as given and halved, as
# power means over several noise seeds, because one record of a one-bit
# loop scatters by a few tenths of a decibel whatever the step
proc model::step_figures {program parameters folder args} {
    set options [model::Settings $args {-substeps 32 -seeds 4}]
    set seeds [dict get $options -seeds]
    if {![string is integer -strict $seeds] || $seeds < 2} {
        error "-seeds '$seeds' must be a whole number of at least 2"
    }
    set result {}
    foreach substeps [list [dict get $options -substeps] [expr {2 * [dict get $options -substeps]}]] {
        set records {}
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            lappend records [model::tone_figures $program $parameters $folder -substeps $substeps -seed $seed]
        }
        set ensemble [spectrum::ensemble $records]
        dict set result sndr_db_$substeps [dict get $ensemble sndr_db]
        dict set result sndr_sigma_db_$substeps [dict get $ensemble sndr_sigma_db]
        lappend means [dict get $ensemble sndr_db]
    }
    dict set result step_change_db [expr {[lindex $means 1] - [lindex $means 0]}]
    return $result
}

# Pulse response of the loop filter and its error against (1 - z^-1)^2
proc model::pulse_figures {program parameters folder args} {
    set options [model::Settings $args {-substeps 32 -taps 8}]
    set count [dict get $options -taps]
    if {![string is integer -strict $count] || $count < 6} {
        error "-taps '$count' must be a whole number of at least 6"
    }
    set taps [model::pulse $program $parameters [file join $folder pulse.txt] $count [dict get $options -substeps]]
    set result [model::pulse_error $taps]
    set rows {}
    set n 0
    foreach tap $taps {
        incr n
        dict set result tap_$n $tap
        lappend rows [list $n $tap [expr {$tap / [dict get $result scale]}] [expr {$n + 1}]]
    }
    model::write_table [file join $folder pulse_taps.txt] {tap sum_node_v scaled ideal} $rows
    return $result
}

# DC sweep over full scale: density error against (1 + u)/2 at each input
proc model::linearity_figures {program parameters folder args} {
    set options [model::Settings $args {
        -substeps 32 -seed 1 -noise off -points 41 -clocks 4128 -window 4096 -range 0.8
    }]
    set points [dict get $options -points]
    if {![string is integer -strict $points] || $points < 2} {
        error "-points '$points' must be a whole number of at least 2"
    }
    set range [dict get $options -range]
    density::CheckNumber range $range
    set rows {}
    for {set k 0} {$k < $points} {incr k} {
        set vin [expr {-1.0 + 2.0 * $k / ($points - 1)}]
        set figures [model::density_figures $program $parameters $folder $vin \
            -substeps [dict get $options -substeps] -seed [dict get $options -seed] \
            -noise [dict get $options -noise] -clocks [dict get $options -clocks] \
            -window [dict get $options -window]]
        lappend rows [list $vin [dict get $figures density_model] [dict get $figures density_error_pct] \
            [dict get $figures y1_peak_v] [dict get $figures y2_peak_v]]
    }
    model::write_table [file join $folder linearity.txt] \
        {vin_fs density error_pct y1_peak_v y2_peak_v} $rows
    return [model::linearity_summary $rows $range]
}

# Worst density error within +/-range and beyond it, and the nonlinearity
# within it, from rows of {vin_fs density error_pct ...}
proc model::linearity_summary {rows range} {
    set inside {}
    set outside {}
    foreach row $rows {
        lassign $row vin density error
        if {abs($vin) <= $range + 1e-9} {
            lappend inside $vin $error
        } else {
            lappend outside $vin $error
        }
    }
    if {![llength $inside]} {
        error "no point of the sweep lies within +/-$range of full scale"
    }
    lassign [density::worst $inside] where worst
    set result [dict create linearity_error_pct $worst linearity_vin_fs $where]
    dict set result inl_pct [model::Nonlinearity $rows $range]
    if {[llength $outside]} {
        lassign [density::worst $outside] where worst
        dict set result overload_error_pct $worst
        dict set result overload_vin_fs $where
    }
    return $result
}

# Largest deviation of 2 density - 1 from its least-squares line over the
# inputs within the range, in percent of full scale. Gain and offset errors
# of the density do not count here, unlike in the density error.
proc model::Nonlinearity {rows range} {
    set points {}
    foreach row $rows {
        lassign $row vin density
        if {abs($vin) <= $range + 1e-9} {
            lappend points [list $vin [expr {2.0 * $density - 1.0}]]
        }
    }
    set count [llength $points]
    if {$count < 3} {
        error "a line needs three points or more within +/-$range, got $count"
    }
    foreach name {sx sy sxx sxy} {
        set $name 0.0
    }
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set worst [expr {max($worst, 100.0 * abs($y - $offset - $slope * $x))}]
    }
    return $worst
}

# Two tones near the band edge, 64k points, noise on
proc model::twotone_figures {program parameters folder args} {
    set options [model::Settings $args {
        -substeps 32 -seed 1 -noise on -bins {461 485} -level -12 -points 65536 -settle 512
    }]
    set rate [expr {1.0 / [dict get $parameters tclk_s]}]
    set points [dict get $options -points]
    set settle [dict get $options -settle]
    set bins [dict get $options -bins]
    if {[llength $bins] != 2} {
        error "-bins needs two bins, got '$bins'"
    }
    set amplitude [expr {10 ** ([dict get $options -level] / 20.0)}]
    set tones [lmap bin $bins {list $amplitude [expr {$bin * $rate / $points}]}]
    set run [model::loop $program $parameters [file join $folder twotone.bits] \
        -clocks [expr {$settle + $points}] -tones $tones -substeps [dict get $options -substeps] \
        -noise [model::NoiseFlag $options] -seed [dict get $options -seed]]
    set samples [lmap bit [lrange [dict get $run bits] $settle end] {expr {2 * $bit - 1}}]
    return [model::twotone $samples {*}$bins -rate $rate]
}
