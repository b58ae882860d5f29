# Pin voltages of the tran bench for a DC input

namespace eval tranin {}

# Full scale is a peak differential value, FS = 0.75 VDD, and each pin
# takes half of the differential input around mid-supply.
proc tranin::pins {vdd vin_fs} {
    foreach {name value} [list vdd $vdd vin_fs $vin_fs] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {$vdd < 1.08 || $vdd > 1.32} {
        error "vdd $vdd V lies outside the specified supply range of 1.08 to 1.32 V"
    }
    if {abs($vin_fs) > 1.0} {
        error "vin_fs $vin_fs lies outside full scale (-1 to +1)"
    }
    set fs [expr {0.75 * $vdd}]
    set inp [expr {$vdd / 2.0 + $vin_fs * $fs / 2.0}]
    set inn [expr {$vdd / 2.0 - $vin_fs * $fs / 2.0}]
    return [list $inp $inn]
}
