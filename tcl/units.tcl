# units.tcl -- engineering numbers with SI prefixes, in and out.
#
# Internal units throughout ushertaper are SI base units: F, s, W, Hz, V, A.
# Areas are um^2 (the layout's own unit).  Input strings such as 3p, 225f,
# 15n, 300m, 25MHz, 45pF are parsed by parse_value; format_value prints back.

package provide ushertaper::units 1.0

namespace eval ::ushertaper::units {
    namespace export parse_value format_value
    variable prefix_exponent {a -18 f -15 p -12 n -9 u -6 m -3 "" 0 k 3 K 3 M 6 meg 6 G 9}
}

# parse_value text ?unit? ?-strict?
#   text : a number with an optional SI prefix and an optional unit symbol,
#          e.g. "3p", "225fF", "25MHz", "1e-12", "0.3W".
#   unit : the unit the caller expects (F, s, W, Hz, V, A); when the text ends
#          in a unit symbol it must be this one.
#   -strict : a bare number (no prefix, no unit) is refused: "3" as a load
#          is far more likely 3 pF than 3 F.
# Returns the value in SI base units.  Errors carry one clear line.
proc ::ushertaper::units::parse_value {text {unit ""} {strict ""}} {
    variable prefix_exponent
    set t [string trim $text]
    if {$strict eq "-strict" && [regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $t]} {
        return -code error "\"$text\" has no unit: give a prefix or a unit (e.g. ${t}p or ${t}p$unit)"
    }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $t -> mant suffix]} {
        return -code error "not a number with a unit: \"$text\""
    }
    # Strip the unit symbol if present (case-sensitive for Hz/F/s/W/V/A).
    if {$unit ne "" && [string length $suffix] >= [string length $unit]
            && [string range $suffix end-[expr {[string length $unit]-1}] end] eq $unit} {
        set suffix [string range $suffix 0 end-[string length $unit]]
    }
    if {![dict exists $prefix_exponent $suffix]} {
        if {$unit ne ""} {
            return -code error "unknown unit suffix \"$suffix\" in \"$text\" (expected an SI prefix a f p n u m k M G and optionally $unit)"
        }
        return -code error "unknown unit suffix \"$suffix\" in \"$text\""
    }
    return [expr {double($mant) * pow(10.0, [dict get $prefix_exponent $suffix])}]
}

# format_value value unit ?digits? -> "3.00 pF", "12.4 ns"
proc ::ushertaper::units::format_value {value unit {digits 3}} {
    if {$value == 0} { return "0 $unit" }
    set mag [expr {abs($value)}]
    foreach {p e} {T 12 G 9 M 6 k 3 "" 0 m -3 u -6 n -9 p -12 f -15 a -18} {
        if {$mag >= pow(10.0, $e) * 0.9995} { break }
    }
    set scaled [expr {$value / pow(10.0, $e)}]
    set decimals [expr {max(0, $digits - 1 - int(floor(log10(abs($scaled)) + 1e-9)))}]
    return "[format %.${decimals}f $scaled] $p$unit"
}
