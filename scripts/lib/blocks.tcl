# Block figures for the real-number model: reading the decks' output,
# converting it to the model's parameters and writing the parameter file

source [file join [file dirname [info script]] wave.tcl]

namespace eval blocks {
    # The parameter file's names in the order they are written. The model
    # refuses a file that lacks any of them.
    variable parameters {
        vdd_v
        temp_c
        tclk_s
        rsrc_ohm
        rin_ohm
        rdac_ohm
        rpd1_ohm
        rzero1_ohm
        c1_f
        cvg1_f
        r2_ohm
        rpd2_ohm
        c2_f
        a1_gain
        gbw1_hz
        pm1_deg
        integ1_step
        ota1_gain_up
        ota1_gain_down
        ota1_peak_v
        ota1_swing_v
        a2_gain
        gbw2_hz
        pm2_deg
        ota2_swing_v
        sum_k1
        sum_k2
        sum_tau_s
        cmp_delay_s
        cmp_delay_10mv_s
        cmp_delay_100mv_s
        cmp_offset_v
        cmp_hysteresis_v
        dac_delay_rise_s
        dac_delay_fall_s
        dac_edge_s
        dac_ron_ohm
        noise_vin_vrms
        noise_band_hz
    }
}

proc blocks::names {} {
    variable parameters
    return [lrange $parameters 0 end]
}

# SPICE number with an optional scale suffix, such as 390.625n or 1meg
proc blocks::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower [string trim $text]]
    if {[blocks::IsNumber $lower]} {
        return [expr {double($lower)}]
    }
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)$} $lower -> mantissa suffix]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    error "'$text' is not a SPICE number"
}

# A finite number; Tcl's own test lets nan and inf through
proc blocks::IsNumber {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[string match -nocase *n* $text]} {
        return 0
    }
    return 1
}

# Every "name = value" line of an ngspice log, as name -> list of values.
# meas lines carry "from=" or "at=" after the value, which is dropped.
proc blocks::figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend result [string tolower $name] $value
        }
    }
    return $result
}

# The one numeric value printed under name
proc blocks::figure {figures name {where ""}} {
    set place [expr {$where eq "" ? "" : "$where: "}]
    if {![dict exists $figures $name]} {
        error "${place}$name was not printed"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "${place}$name was printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![blocks::IsNumber $value]} {
        error "${place}$name is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Voltage gain from dB
proc blocks::gain {db} {
    return [expr {10.0 ** ($db / 20.0)}]
}

# Gain at a swing over the gain at rest, both in dB, as a V/V ratio
proc blocks::ratio {swing_db rest_db} {
    return [expr {10.0 ** (($swing_db - $rest_db) / 20.0)}]
}

# Differential offset of ota1_swing's two points, from mV to V. The up point
# must lie above zero and the down point below it.
proc blocks::peak {up_mv down_mv} {
    if {$up_mv <= 0 || $down_mv >= 0} {
        error "output_up_mv $up_mv and output_down_mv $down_mv do not straddle zero"
    }
    return [expr {($up_mv - $down_mv) / 2000.0}]
}

proc blocks::mean {a b} {
    return [expr {($a + $b) / 2.0}]
}

proc blocks::larger {a b} {
    return [expr {$a > $b ? $a : $b}]
}

proc blocks::smaller {a b} {
    return [expr {$a < $b ? $a : $b}]
}

# Clip levels of one OTA from the swing deck's DC sweep: the output y of
# the integrator, the OTA's own output and its own input. The gain is
# d output / d input between neighbouring points. Going out from rest in
# each direction, the clip level is the first y where the gain has fallen to
# half its value at rest (6 dB), a gain of the wrong sign included.
# Returns {up down}, down being negative.
proc blocks::clip {path} {
    set wave [wave::read $path v-sweep {y output input}]
    set ys [wave::values $wave y]
    set outputs [wave::values $wave output]
    set inputs [wave::values $wave input]

    set middles {}
    set gains {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] \
            oa [lrange $outputs 0 end-1] ob [lrange $outputs 1 end] \
            ia [lrange $inputs 0 end-1] ib [lrange $inputs 1 end] {
        if {$ia == $ib} {
            error "$path: the OTA input does not move between y = $ya and $yb V"
        }
        lappend middles [expr {($ya + $yb) / 2.0}]
        lappend gains [expr {($ob - $oa) / double($ib - $ia)}]
    }

    # gain at rest, between the two points either side of y = 0
    set rest ""
    for {set i 0} {$i < [llength $middles] - 1} {incr i} {
        set ya [lindex $middles $i]
        set yb [lindex $middles [expr {$i + 1}]]
        if {$ya <= 0 && $yb > 0} {
            set ga [lindex $gains $i]
            set gb [lindex $gains [expr {$i + 1}]]
            set rest [expr {$ga + ($gb - $ga) * (0 - $ya) / ($yb - $ya)}]
            set above [expr {$i + 1}]
            break
        }
    }
    if {$rest eq ""} {
        error "$path: the sweep does not cross y = 0"
    }
    if {$rest <= 0} {
        error "$path: the gain at rest is [format %.4g $rest], not positive"
    }

    set half [expr {$rest / 2.0}]
    set result {}
    foreach {start direction} [list $above 1 [expr {$above - 1}] -1] {
        set previous $rest
        set previousY 0.0
        set found ""
        for {set i $start} {$i >= 0 && $i < [llength $middles]} {incr i $direction} {
            set g [lindex $gains $i]
            set y [lindex $middles $i]
            if {$g <= $half} {
                set found [expr {$previousY + ($y - $previousY) * ($previous - $half) / ($previous - $g)}]
                break
            }
            set previous $g
            set previousY $y
        }
        if {$found eq ""} {
            set side [expr {$direction > 0 ? "above" : "below"}]
            error "$path: the gain does not fall 6 dB $side rest within the sweep"
        }
        lappend result $found
    }
    return $result
}

# Linear interpolation at one instant
proc blocks::at {times values instant} {
    if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
        error "instant $instant lies outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $instant} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    if {$tb == $ta} {
        return $va
    }
    return [expr {$va + ($vb - $va) * ($instant - $ta) / ($tb - $ta)}]
}

# Elmore delay of a step from start to end: the area between the final
# value and the waveform over the step's size, trapezoidal on the points
proc blocks::elmore {times values start end} {
    set initial [blocks::at $times $values $start]
    set final [blocks::at $times $values $end]
    set size [expr {$final - $initial}]
    if {$size == 0} {
        error "no step between [format %.4g $start] and [format %.4g $end] s"
    }
    set area 0.0
    set tPrevious $start
    set vPrevious $initial
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t > $end} {
            set v [blocks::at $times $values $end]
            set t $end
        }
        set area [expr {$area + ($t - $tPrevious) * ((2 * $final - $v - $vPrevious) / 2.0)}]
        set tPrevious $t
        set vPrevious $v
        if {$t >= $end} {
            break
        }
    }
    return [expr {$area / $size}]
}

# Ratio and time constant of one input's step through the sum: the change of
# the sum node over the change of the input, and the Elmore delay from the
# input node to the sum node, so the source's own edge drops out
proc blocks::step {times input sum start end} {
    set change [expr {[blocks::at $times $input $end] - [blocks::at $times $input $start]}]
    if {$change == 0} {
        error "the input does not step between [format %.4g $start] and [format %.4g $end] s"
    }
    set ratio [expr {([blocks::at $times $sum $end] - [blocks::at $times $sum $start]) / $change}]
    if {$ratio <= 0} {
        error "the sum moves against its input (ratio [format %.4g $ratio])"
    }
    set tau [expr {[blocks::elmore $times $sum $start $end] - [blocks::elmore $times $input $start $end]}]
    if {$tau <= 0} {
        error "the sum leads its input (time constant [format %.4g $tau] s)"
    }
    return [list $ratio $tau]
}

# Both steps of the sum deck: y1 from first to second, y2 from second to end
proc blocks::sum {path first second end} {
    set wave [wave::read $path time {sum y1 y2}]
    set times [wave::scale $wave]
    set sum [wave::values $wave sum]
    if {[catch {blocks::step $times [wave::values $wave y1] $sum $first $second} one]} {
        error "$path, y1 step: $one"
    }
    if {[catch {blocks::step $times [wave::values $wave y2] $sum $second $end} two]} {
        error "$path, y2 step: $two"
    }
    return [list {*}$one {*}$two]
}

# Step weight of the first integrator after a pulse of one clock that starts
# at edge: the jump of the straight line through y1 at a quarter and three
# quarters of the clock, over the pulse's whole integral, read 150 ns after
# it ends. The ideal integrator gives 0, and Rz - 1/gm gives (Rz - 1/gm) C1/T.
proc blocks::step_weight {times y1 edge period} {
    set rest [blocks::at $times $y1 [expr {$edge - 2e-9}]]
    set early [blocks::at $times $y1 [expr {$edge + $period / 4.0}]]
    set late [blocks::at $times $y1 [expr {$edge + 3.0 * $period / 4.0}]]
    set area [expr {[blocks::at $times $y1 [expr {$edge + $period + 150e-9}]] - $rest}]
    if {$area == 0} {
        error "y1 does not integrate the pulse"
    }
    set ramp [expr {2.0 * ($late - $early) / $area}]
    if {abs($ramp - 1.0) > 0.2} {
        error "y1 ramps by [format %.3g $ramp] of the pulse's integral over the pulse"
    }
    return [expr {($early - ($late - $early) / 2.0 - $rest) / $area}]
}

# model_step.sp: the step weight after q falls through VDD/2
proc blocks::integrator {path period vdd} {
    set wave [wave::read $path time {q y1}]
    set times [wave::scale $wave]
    set q [wave::values $wave q]
    set edge ""
    foreach t $times value $q {
        if {$edge eq "" && [info exists previous] && $previous >= $vdd / 2.0 && $value < $vdd / 2.0} {
            set edge [expr {$tPrevious + ($t - $tPrevious) * ($previous - $vdd / 2.0) / ($previous - $value)}]
        }
        set previous $value
        set tPrevious $t
    }
    if {$edge eq ""} {
        error "$path: q never falls through [format %.4g [expr {$vdd / 2.0}]] V"
    }
    if {[catch {blocks::step_weight $times [wave::values $wave y1] $edge $period} weight]} {
        error "$path: $weight"
    }
    return [list integ1_step $weight]
}

# Figures of each deck as the model's parameters, in SI units, with a few
# more for the log (their names are not the contract's)

# model_rc.sp: R and C as the means of both sides
proc blocks::passives {figures} {
    set result {}
    foreach {name side} {
        rin_ohm rin rdac_ohm rdac rpd1_ohm {} rzero1_ohm rzero1 c1_f c1 cvg1_f cvg1
        r2_ohm r2 rpd2_ohm {} c2_f c2
    } {
        if {$side eq ""} {
            set value [blocks::figure $figures $name rc]
        } else {
            set unit [lindex [split $name _] end]
            set value [blocks::mean [blocks::figure $figures ${side}_p_$unit rc] \
                [blocks::figure $figures ${side}_n_$unit rc]]
        }
        if {$value <= 0} {
            error "rc: $name is [format %.4g $value]"
        }
        lappend result $name $value
    }
    return $result
}

# ota1_ac.sp and ota2_ac.sp: gain in dB, GBW in MHz, phase margin
proc blocks::ota {index gain_db gbw_mhz pm_deg} {
    return [list ota${index}_gain_db $gain_db a${index}_gain [blocks::gain $gain_db] \
        gbw${index}_hz [expr {$gbw_mhz * 1e6}] pm${index}_deg $pm_deg]
}

# ota1_swing.sp
proc blocks::compression {figures} {
    set rest [blocks::figure $figures gain0_db ota1_swing]
    return [list \
        ota1_compression_db [blocks::figure $figures compression_db ota1_swing] \
        ota1_gain_up [blocks::ratio [blocks::figure $figures gain_up_db ota1_swing] $rest] \
        ota1_gain_down [blocks::ratio [blocks::figure $figures gain_down_db ota1_swing] $rest] \
        ota1_peak_v [blocks::peak [blocks::figure $figures output_up_mv ota1_swing] \
            [blocks::figure $figures output_down_mv ota1_swing]]]
}

# model_swing.sp: both sides' clip levels and the smaller magnitude
proc blocks::swing {index up down} {
    return [list ota${index}_clip_up_v $up ota${index}_clip_down_v $down \
        ota${index}_swing_v [blocks::smaller $up [expr {-$down}]]]
}

# model_sum.sp, from blocks::sum: the larger time constant stands for both
proc blocks::sum_figures {k1 tau1 k2 tau2} {
    return [list sum_k1 $k1 sum_k2 $k2 sum_tau1_s $tau1 sum_tau2_s $tau2 \
        sum_tau_s [blocks::larger $tau1 $tau2]]
}

# comparator.sp: the mean of the rising and falling q delays, from ns
proc blocks::delay {figures name {where comparator}} {
    set rise [expr {[blocks::figure $figures delay_rise_ns $where] * 1e-9}]
    set fall [expr {[blocks::figure $figures delay_fall_ns $where] * 1e-9}]
    set result {}
    if {$name eq "cmp_delay_s"} {
        lappend result cmp_delay_rise_s $rise cmp_delay_fall_s $fall
    }
    return [concat $result [list $name [blocks::mean $rise $fall]]]
}

# comparator.sp: offset and hysteresis, from mV
proc blocks::comparator {figures} {
    return [list cmp_offset_v [expr {[blocks::figure $figures offset_mv comparator] * 1e-3}] \
        cmp_hysteresis_v [expr {[blocks::figure $figures hysteresis_mv comparator] * 1e-3}]]
}

# dac.sp with the edge measures appended: delays from q rising, which dacp
# follows up and dacn down
proc blocks::dac {figures} {
    set q [blocks::figure $figures t_q dac]
    set rise [blocks::figure $figures edge_rise_s dac]
    set fall [blocks::figure $figures edge_fall_s dac]
    set result [list dac_delay_rise_s [expr {[blocks::figure $figures t_p dac] - $q}] \
        dac_delay_fall_s [expr {[blocks::figure $figures t_n dac] - $q}] \
        dac_edge_rise_s $rise dac_edge_fall_s $fall dac_edge_s [blocks::mean $rise $fall] \
        dac_ron_ohm [blocks::figure $figures ron_ohm dac]]
    foreach {name value} $result {
        if {$value <= 0} {
            error "dac: $name is [format %.4g $value]"
        }
    }
    return $result
}

# noise.sp, from uVrms, over 20 Hz to 20 kHz
proc blocks::noise {figures} {
    return [list noise_vin_vrms [expr {[blocks::figure $figures vin_uvrms noise] * 1e-6}] \
        noise_band_hz [expr {20e3 - 20}]]
}

# A deck of the project run as signoff runs it: its title, the corner's
# header and the cells, then its body. -params replaces the values of named
# .param lines, -append puts control lines before .end, and -options adds
# an .options line ahead of the deck's own.
proc blocks::compose {text header netlist args} {
    set options [dict merge {-params {} -append "" -options ""} $args]
    set lines [split [string trimright $text "\n"] "\n"]
    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string index [string trim $title] 0] in {* .}} {
        error "the deck has no title line"
    }
    set body [lrange $lines 1 end]

    dict for {name value} [dict get $options -params] {
        set hits [lsearch -all -regexp $body "^\\.param\\s+$name\\s*="]
        if {[llength $hits] != 1} {
            error "the deck has [llength $hits] .param lines for $name, expected one"
        }
        lset body [lindex $hits 0] ".param $name=$value"
    }

    set append [dict get $options -append]
    if {$append ne ""} {
        set last [lsearch -exact -all [lmap line $body {string tolower [string trim $line]}] .end]
        if {![llength $last]} {
            error "the deck has no .end line"
        }
        set last [lindex $last end]
        set body [linsert $body $last {*}[split [string trimright $append "\n"] "\n"]]
    }

    set result [list $title ".include $header" ".include $netlist"]
    if {[dict get $options -options] ne ""} {
        lappend result ".options [dict get $options -options]"
    }
    return "[join [concat $result $body] \n]\n"
}

# The parameter file. pairs is a flat list of names and values; every name
# of the contract must be there once, with a finite number.
proc blocks::write {path heading pairs {notes {}}} {
    variable parameters
    if {[llength $pairs] % 2} {
        error "odd list of names and values"
    }
    set values [dict create]
    foreach {name value} $pairs {
        if {$name ni $parameters} {
            error "unknown parameter $name"
        }
        if {[dict exists $values $name]} {
            error "parameter $name given twice"
        }
        if {![blocks::IsNumber $value]} {
            error "parameter $name is '$value', not a number"
        }
        dict set values $name $value
    }
    set missing {}
    foreach name $parameters {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "missing parameters: [join $missing {, }]"
    }

    set text "# $heading\n"
    foreach note $notes {
        append text "# $note\n"
    }
    append text "\n"
    foreach name $parameters {
        append text [format "%-18s = %.6g\n" $name [dict get $values $name]]
    }
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
    return $path
}
