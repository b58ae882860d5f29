#!/usr/bin/env tclsh
# Block benches at one corner, and the model's parameter file from them

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib files.tcl]
source [file join $here lib blocks.tcl]
source [file join $here lib loopgain.tcl]

proc environment {name {empty 0}} {
    if {![info exists ::env($name)] || (!$empty && $::env($name) eq "")} {
        error "$name is not set; run this as the blocks bench under signoff"
    }
    return $::env($name)
}

# One deck in its own folder under the run folder, composed as signoff
# composes its benches. Returns the figures it printed. The deck fails on a
# non-zero exit, a stop of the simulator or a failed operating-point check.
proc run {name deck args} {
    set folder [file join $::folder $name]
    file mkdir $folder
    files::write [file join $folder run.sp] \
        [blocks::compose [files::read [file join $::root benches $deck]] $::header $::netlist {*}$args]

    set start [clock milliseconds]
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b run.sp >run.log 2>run.err} sh $folder
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend ::times $name $seconds

    set log [files::read [file join $folder run.log]]
    set errors [files::read [file join $folder run.err]]
    set figures [blocks::figures $log]
    if {[dict exists $figures op_ok]} {
        foreach value [dict get $figures op_ok] {
            if {![blocks::IsNumber $value] || $value != 1} {
                error "$name: operating-point check failed (op_ok = $value)"
            }
        }
    }
    if {$status} {
        error "$name: ngspice failed ([string trim $message]), see [file join $folder run.err]"
    }
    # A failed measure is the deck's own business: comparator.sp expects
    # some when the offset exceeds the toggle. Any other error voids the run.
    foreach line [split $errors "\n"] {
        if {[regexp -nocase {^\s*error} $line] && ![regexp -nocase {^\s*error: measure} $line]} {
            error "$name: [string trim $line]"
        }
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|bad syntax} $line]} {
            error "$name: [string trim $line]"
        }
    }
    return $figures
}

# Options for the model's own decks of the integrators, which the signoff
# benches of the integrators also set. KLU factors their extracted
# netlists about three times faster than the default solver, and noopiter
# goes straight to gmin stepping. The first plain Newton attempt usually
# failed there, and at ff it left the noise deck's operating point to source
# stepping for a minute. Both leave every figure as the benches print it.
set fast "klu noopiter"

# Value that a bench sets on the one line matching pattern
proc bench_value {deck pattern} {
    set text [files::read [file join $::root benches $deck]]
    set values [regexp -all -inline -line -nocase $pattern $text]
    if {[llength $values] != 2} {
        error "benches/$deck: expected one line matching '$pattern'"
    }
    return [blocks::number [lindex $values 1]]
}

# Prints each figure and keeps the contract's for the parameter file
proc record {pairs} {
    foreach {name value} $pairs {
        puts [format "%s = %.6g" $name $value]
        if {$name in [blocks::names]} {
            lappend ::values $name $value
        }
    }
}

# Figures of an AC bench's two files
proc ota {index name} {
    set margin [loopgain::read_margin [file join $::folder $name loopgain.txt]]
    set gain [loopgain::read_gain [file join $::folder $name otagain.txt]]
    return [blocks::ota $index $gain [dict get $margin gbw_mhz] [dict get $margin pm_deg]]
}

# 10 to 90% edges of both DAC legs at the q edge that dac.sp reads its
# delays on, where dacp rises and dacn falls
set dac_edges {
.control
let p10 = vp_low + 0.1*(vp_high - vp_low)
let p90 = vp_low + 0.9*(vp_high - vp_low)
let n90 = vn_high + 0.9*(vn_low - vn_high)
let n10 = vn_high + 0.1*(vn_low - vn_high)
meas tran tp10 when v(dacp)=$&p10 rise=1
meas tran tp90 when v(dacp)=$&p90 rise=1
meas tran tn90 when v(dacn)=$&n90 fall=1
meas tran tn10 when v(dacn)=$&n10 fall=1
let edge_rise_s = tp90 - tp10
let edge_fall_s = tn10 - tn90
print edge_rise_s edge_fall_s
.endc
}

proc main {} {
    set ::folder [environment SIGNOFF_DIR]
    set ::header [environment SIGNOFF_HEADER]
    set ::netlist [environment SIGNOFF_NETLIST]
    set corner [environment SIGNOFF_CORNER]
    set vdd [environment SIGNOFF_VDD]
    set temp [environment SIGNOFF_TEMP]
    set seed [environment SIGNOFF_SEED 1]
    set ::times {}
    set ::values {}
    cd $::root

    # corner and bench fixture
    record [list vdd_v $vdd temp_c $temp]
    record [list tclk_s [bench_value comparator.sp {^\.param\s+per\s*=\s*(\S+)}]]
    set rsp [bench_value integrators.spice {^rsp\s+sp\s+inp\s+(\S+)}]
    set rsn [bench_value integrators.spice {^rsn\s+sn\s+inn\s+(\S+)}]
    if {$rsp != $rsn} {
        error "benches/integrators.spice: source resistors $rsp and $rsn differ"
    }
    record [list rsrc_ohm $rsp]

    # resistors and capacitors of both integrators
    record [blocks::passives [run rc model_rc.sp -options $::fast]]

    # OTA1: gain and loop gain in its integrator, compression, clip level
    run ota1_ac ota1_ac.sp
    record [ota 1 ota1_ac]
    run step model_step.sp -options $::fast
    record [blocks::integrator [file join $::folder step step.txt] \
        [bench_value model_step.sp {^\.param\s+per\s*=\s*(\S+)}] $vdd]
    record [blocks::compression [run ota1_swing ota1_swing.sp]]
    run swing model_swing.sp -options $::fast
    record [blocks::swing 1 {*}[blocks::clip [file join $::folder swing swing1.txt]]]

    # OTA2
    run ota2_ac ota2_ac.sp
    record [ota 2 ota2_ac]
    record [blocks::swing 2 {*}[blocks::clip [file join $::folder swing swing2.txt]]]

    # sum node loaded by the comparator
    set f [run sum model_sum.sp -options $::fast]
    set first [expr {[blocks::figure $f step1_s sum] - 2e-9}]
    set second [expr {[blocks::figure $f step2_s sum] - 2e-9}]
    set stop [blocks::figure $f stop_s sum]
    record [blocks::sum_figures {*}[blocks::sum [file join $::folder sum sum.txt] $first $second $stop]]

    # Comparator: offset and hysteresis from the input ramp, then the delay
    # at each overdrive. Without mismatch the ramp is cut to +/-4.5 mV and
    # that run gives the 1 mV delay too. With mismatch the ramp keeps its
    # +/-40.5 mV, and the toggle is widened by the offset, so each direction
    # sees at least the named overdrive.
    set ramp [expr {$seed eq "" ? {span 4.5m nramp 9} : {}}]
    set f [run comparator comparator.sp -params $ramp]
    set offset [blocks::comparator $f]
    set extra [expr {$seed eq "" ? 0.0 : abs([dict get $offset cmp_offset_v])}]
    foreach {overdrive name} {1e-3 cmp_delay_s 10e-3 cmp_delay_10mv_s 100e-3 cmp_delay_100mv_s} {
        set label comparator_[expr {round($overdrive * 1e3)}]mv
        if {$seed eq "" && $name eq "cmp_delay_s"} {
            set label comparator
        } else {
            set f [run $label comparator.sp \
                -params [list od [format %.6g [expr {$overdrive + $extra}]] span 0.5m nramp 1]]
        }
        record [blocks::delay $f $name $label]
    }
    record $offset

    # DAC drivers into Rdac, and the noise with the deck's own sparse solver,
    # because KLU breaks .noise
    record [blocks::dac [run dac dac.sp -append $::dac_edges]]
    record [blocks::noise [run noise noise.sp]]

    # parameter file, saying which cells were simulated as extracted
    set where [expr {$seed eq "" ? "" : ", mismatch seed $seed"}]
    set extracted [lmap {line cell} [regexp -all -inline -line {^\* (\S+), extracted} [files::read $::netlist]] {set cell}]
    if {[llength $extracted]} {
        set cells "Cells extracted from their layouts: [join $extracted {, }]; the others are schematics."
    } else {
        set cells "Every cell is a schematic."
    }
    set path [blocks::write [file join $::folder parameters.txt] \
        "generated by scripts/blocks.tcl at corner $corner, VDD $vdd V, $temp C$where" \
        $::values [list $cells {*}{
            "SI units. R and C are the means of both sides. cvg1_f is one virtual ground's"
            "capacitance in differential mode at 100 kHz, C1's branch and the outputs left out."
            "a1_gain and a2_gain are the OTAs' own gains at 100 Hz to 1 kHz with their loads."
            "ota*_swing_v is the smaller output magnitude, either way from rest, where the"
            "OTA's own DC gain has fallen 6 dB. sum_tau_s is the larger of the two inputs'"
            "Elmore delays to the sum node. q is high when v(sump) - v(sumn) > cmp_offset_v."
            "cmp_delay*_s are the mean of the rising and falling q edges after the clock's."
            "dac_delay_rise_s runs from q rising through VDD/2 to dacp rising through VDD/2,"
            "dac_delay_fall_s from the same q edge to dacn falling through VDD/2 (the bench"
            "drives qb down with q up). noise_vin_vrms is an estimate from .noise."
        }]]
    puts stderr "blocks: parameters in $path"
    set total 0.0
    foreach {name seconds} $::times {
        puts stderr [format "blocks: %-15s %6.1f s" $name $seconds]
        set total [expr {$total + $seconds}]
    }
    puts stderr [format "blocks: %-15s %6.1f s" total $total]
}

if {[catch main message]} {
    puts stderr "blocks: $message"
    exit 1
}
