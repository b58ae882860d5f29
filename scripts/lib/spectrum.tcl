# In-band spectrum of the modulator bitstream: SNDR, SNR, HD2, HD3 and SFDR

package require math::fourier
source [file join [file dirname [info script]] density.tcl]

namespace eval spectrum {
    # A coherent tone under the 4-term Blackman-Harris window fills exactly
    # its own bin and three on either side.
    variable halfWidth 3
    variable dcBins 4
    variable coefficients {0.35875 0.48829 0.14128 0.01168}
}

# Options of an analysis with their defaults, checked. -bin is the expected
# tone bin, or "any" to take the largest tone wherever it is.
proc spectrum::Options {arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs, got '$arguments'"
    }
    set options [dict merge {
        -settle 64 -points 4096 -osr 64 -bin 7 -rate 2.56e6 -low 20.0
    } $arguments]
    dict for {key value} $options {
        if {$key ni {-settle -points -osr -bin -rate -low}} {
            error "unknown option '$key', expected -settle, -points, -osr, -bin, -rate or -low"
        }
    }
    foreach {key least} {-settle 0 -points 1 -osr 2} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $least} {
            error "$key '$value' is not a whole number of at least $least"
        }
    }
    set points [dict get $options -points]
    if {$points < 64 || ($points & ($points - 1))} {
        error "-points $points is not a power of 2 of at least 64"
    }
    foreach key {-rate -low} {
        density::CheckNumber $key [dict get $options $key]
    }
    if {[dict get $options -rate] <= 0 || [dict get $options -low] < 0} {
        error "-rate must be positive and -low must not be negative"
    }
    set bin [dict get $options -bin]
    if {$bin ne "any" && ![string is integer -strict $bin]} {
        error "-bin '$bin' is neither a bin number nor 'any'"
    }
    return $options
}

# Periodic window, so that a coherent tone leaks into no bin beyond its kernel
proc spectrum::window {count} {
    variable coefficients
    lassign $coefficients a0 a1 a2 a3
    set step [expr {2.0 * acos(-1) / $count}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$step * $n}]
        lappend result [expr {$a0 - $a1 * cos($x) + $a2 * cos(2 * $x) - $a3 * cos(3 * $x)}]
    }
    return $result
}

# Power of each bin from DC to half the rate, |X(k)|^2
proc spectrum::power {samples} {
    set count [llength $samples]
    set windowed {}
    foreach sample $samples weight [spectrum::window $count] {
        lappend windowed [expr {$sample * $weight}]
    }
    set result {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 [expr {$count / 2}]] {
        lassign $bin re im
        lappend result [expr {$re * $re + $im * $im}]
    }
    return $result
}

# Sum of the in-band bins of a list, leaving out those in skip
proc spectrum::Sum {power bins skip} {
    set total 0.0
    foreach bin $bins {
        if {$bin ni $skip} {
            set total [expr {$total + [lindex $power $bin]}]
        }
    }
    return $total
}

proc spectrum::Kernel {centre} {
    variable halfWidth
    set bins {}
    for {set bin [expr {$centre - $halfWidth}]} {$bin <= $centre + $halfWidth} {incr bin} {
        lappend bins $bin
    }
    return $bins
}

proc spectrum::Decibel {name numerator denominator} {
    if {$numerator <= 0 || $denominator <= 0} {
        error "$name cannot be computed, a power in it is zero"
    }
    return [expr {10.0 * log10(double($numerator) / $denominator)}]
}

# Figures of one record of real samples, full scale +/-1. The record must
# hold exactly -points samples; -settle is not used here.
proc spectrum::analyse {samples args} {
    variable halfWidth
    variable dcBins
    set options [spectrum::Options $args]
    set points [dict get $options -points]
    if {[llength $samples] != $points} {
        error "record holds [llength $samples] samples, expected $points"
    }
    foreach sample $samples {
        density::CheckNumber sample $sample
    }

    # band edges in bins; the window spreads DC over bins 0 to 3
    set spacing [expr {[dict get $options -rate] / $points}]
    set top [expr {$points / (2 * [dict get $options -osr])}]
    set bottom [expr {max($dcBins, int(ceil([dict get $options -low] / $spacing - 1e-9)))}]
    if {$top - $bottom < 2 * $halfWidth} {
        error "the band, bins $bottom to $top, is too narrow for a tone"
    }
    set band {}
    for {set bin $bottom} {$bin <= $top} {incr bin} {
        lappend band $bin
    }
    set power [spectrum::power $samples]

    # signal: the largest in-band bin, expected at -bin
    set tone $bottom
    foreach bin $band {
        if {[lindex $power $bin] > [lindex $power $tone]} {
            set tone $bin
        }
    }

    # A full-scale sine (amplitude 1) puts N sum(w^2) / 4 into its kernel.
    set energy 0.0
    foreach weight [spectrum::window $points] {
        set energy [expr {$energy + $weight * $weight}]
    }
    set fullScale [expr {$points * $energy / 4.0}]
    set peak 0.0
    foreach bin [spectrum::Kernel $tone] {
        set peak [expr {$peak + [lindex $power $bin]}]
    }
    set level [spectrum::Decibel "signal level" $peak $fullScale]
    if {$level < -100} {
        error [format "no tone in band, the largest in-band component is at %.1f dBFS" $level]
    }

    set expected [dict get $options -bin]
    if {$expected ne "any" && $tone != $expected} {
        if {$expected < $bottom || $expected > $top} {
            error "tone bin $expected lies outside the band, bins $bottom to $top"
        }
        error "the largest tone is at bin $tone, not at the expected bin $expected"
    }
    if {$tone - $halfWidth < $bottom} {
        error "tone at bin $tone is too close to DC; its kernel must start at bin $bottom or above"
    }
    set signalBins [spectrum::Kernel $tone]

    # harmonics, each a whole kernel in band and clear of the one below
    foreach order {2 3} {
        set centre [expr {$order * $tone}]
        if {$centre + $halfWidth > $top} {
            error "HD$order of the tone at bin $tone falls at bin $centre, outside the band (bins $bottom to $top)"
        }
        if {$centre - $halfWidth <= ($order - 1) * $tone + $halfWidth} {
            error "HD$order of the tone at bin $tone overlaps the kernel below it"
        }
        set harmonic($order) [spectrum::Kernel $centre]
    }

    # powers
    set signal $peak
    set noiseDistortion [spectrum::Sum $power $band $signalBins]
    set hd2 [spectrum::Sum $power $harmonic(2) {}]
    set hd3 [spectrum::Sum $power $harmonic(3) {}]
    set noise [spectrum::Sum $power $band [concat $signalBins $harmonic(2) $harmonic(3)]]

    # largest other component, its kernel clipped to the band
    set spur ""
    foreach bin $band {
        if {$bin ni $signalBins && ($spur eq "" || [lindex $power $bin] > [lindex $power $spur])} {
            set spur $bin
        }
    }
    set spurBins {}
    foreach bin [spectrum::Kernel $spur] {
        if {$bin >= $bottom && $bin <= $top} {
            lappend spurBins $bin
        }
    }
    set spurPower [spectrum::Sum $power $spurBins $signalBins]

    return [dict create \
        sndr_db [spectrum::Decibel SNDR $signal $noiseDistortion] \
        snr_db [spectrum::Decibel SNR $signal $noise] \
        hd2_dbc [spectrum::Decibel HD2 $hd2 $signal] \
        hd3_dbc [spectrum::Decibel HD3 $hd3 $signal] \
        sfdr_db [spectrum::Decibel SFDR $signal $spurPower] \
        signal_dbfs $level \
        tone_bin $tone spur_bin $spur band [list $bottom $top]]
}

# Figures of a bitstream: the first -settle bits are dropped, the next
# -points are mapped to +1 and -1 and analysed
proc spectrum::bits {bits args} {
    set options [spectrum::Options $args]
    set settle [dict get $options -settle]
    set points [dict get $options -points]
    set need [expr {$settle + $points}]
    if {[llength $bits] < $need} {
        error "record holds [llength $bits] bits, needs $need ($settle settling and $points analysed)"
    }
    set record [lrange $bits $settle [expr {$need - 1}]]
    set samples {}
    set ones 0
    foreach bit $record {
        if {$bit ni {0 1}} {
            error "bit '$bit' is neither 0 nor 1"
        }
        lappend samples [expr {2 * $bit - 1}]
        incr ones $bit
    }
    set result [spectrum::analyse $samples {*}[dict remove $options -settle]]
    dict set result density [expr {double($ones) / $points}]
    return $result
}

# Figures of several records of one tone, for instance at several tone
# phases. A single 4096-point record of a one-bit loop scatters by about
# 2 dB in SNDR, so ratios are averaged as powers and the scatter is given.
proc spectrum::ensemble {results} {
    if {[llength $results] < 2} {
        error "an ensemble needs two records or more, got [llength $results]"
    }
    set count [llength $results]
    foreach {name sign} {sndr_db -1 snr_db -1 sfdr_db -1 hd2_dbc 1 hd3_dbc 1} {
        set sum 0.0
        foreach result $results {
            set sum [expr {$sum + 10.0 ** ($sign * [dict get $result $name] / 10.0)}]
        }
        dict set ensemble $name [expr {$sign * 10.0 * log10($sum / $count)}]
    }
    foreach name {signal_dbfs density} {
        set sum 0.0
        foreach result $results {
            set sum [expr {$sum + [dict get $result $name]}]
        }
        dict set ensemble $name [expr {$sum / $count}]
    }

    # sample deviation of SNDR in decibels
    set values [lmap result $results {dict get $result sndr_db}]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict set ensemble sndr_sigma_db [expr {sqrt($squares / ($count - 1))}]
    dict set ensemble sndr_min_db [tcl::mathfunc::min {*}$values]
    dict set ensemble sndr_max_db [tcl::mathfunc::max {*}$values]
    dict set ensemble records $count
    return $ensemble
}

# Bits from a transient, sampled at the falling clock edges as the density
# measurement samples them. The last settle + points clocks are used.
proc spectrum::wave_bits {path vdd args} {
    set options [spectrum::Options $args]
    set clocks [expr {[dict get $options -settle] + [dict get $options -points]}]
    set period [expr {1.0 / [dict get $options -rate]}]
    set result [density::measure $path $vdd -clocks $clocks -period $period]
    return [dict get $result bits]
}

# Bits from a text file, one 0 or 1 a line
proc spectrum::read_bits {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$path: truncated file, the last line has no line end"
    }
    set bits {}
    set number 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr number
        set line [string trim $line]
        if {$line ni {0 1}} {
            error "$path line $number: '$line' is neither 0 nor 1"
        }
        lappend bits $line
    }
    if {![llength $bits]} {
        error "$path: no bits"
    }
    return $bits
}

# The ideal discrete-time loop with NTF (1 - z^-1)^2: two delaying
# integrators, feed-forward gains 2 and 1, a sign quantiser. Returns the
# bits for a sine of the given amplitude (full scale 1) and start phase (in
# degrees) at bin -bin of -points, -settle + -points of them.
proc spectrum::reference {amplitude phase args} {
    set options [spectrum::Options $args]
    density::CheckNumber amplitude $amplitude
    density::CheckNumber phase $phase
    set bin [dict get $options -bin]
    if {$bin eq "any"} {
        error "the reference needs a tone bin"
    }
    set points [dict get $options -points]
    set count [expr {[dict get $options -settle] + $points}]
    set step [expr {2.0 * acos(-1) * $bin / $points}]
    set start [expr {acos(-1) * $phase / 180.0}]
    set x1 0.0
    set x2 0.0
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {2.0 * $x1 + $x2 >= 0 ? 1 : -1}]
        lappend bits [expr {($v + 1) / 2}]
        set x2 [expr {$x2 + $x1}]
        set x1 [expr {$x1 + $amplitude * sin($step * $n + $start) - $v}]
    }
    return $bits
}

# Spectrum of a record for plots, as {frequency dBFS} pairs. Each bin is
# scaled by the window's coherent gain, so a coherent sine of amplitude A
# reads 20 log10(A) at its bin. Bins up to -keep are listed one by one; the
# rest are averaged as powers in groups that widen by -growth, so a 64k
# record plots in about a thousand points.
proc spectrum::table {samples args} {
    variable coefficients
    set options [dict merge {-rate 2.56e6 -keep 1024 -growth 1.02} $args]
    dict for {key value} $options {
        if {$key ni {-rate -keep -growth}} {
            error "unknown option '$key', expected -rate, -keep or -growth"
        }
        density::CheckNumber $key $value
    }
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1))} {
        error "record of $count samples is not a power of 2 of at least 64"
    }
    foreach sample $samples {
        density::CheckNumber sample $sample
    }
    set power [spectrum::power $samples]
    set scale [expr {($count * [lindex $coefficients 0] / 2.0) ** 2}]
    set spacing [expr {[dict get $options -rate] / $count}]
    set keep [expr {min(int([dict get $options -keep]), $count / 2)}]
    set result {}
    set bin 1
    while {$bin <= $count / 2} {
        if {$bin <= $keep} {
            set last $bin
        } else {
            set last [expr {min($count / 2, max($bin, int($bin * [dict get $options -growth])))}]
        }
        set sum 0.0
        for {set k $bin} {$k <= $last} {incr k} {
            set sum [expr {$sum + [lindex $power $k]}]
        }
        set mean [expr {$sum / ($last - $bin + 1) / $scale}]
        set centre [expr {0.5 * ($bin + $last) * $spacing}]
        lappend result [list $centre [expr {$mean > 0 ? 10.0 * log10($mean) : -300.0}]]
        set bin [expr {$last + 1}]
    }
    return $result
}
