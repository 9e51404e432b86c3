#!/usr/bin/env tclsh
# Merge the parallel MOSFET fingers of an extracted netlist into one instance each, for speed
#
# Magic writes every finger as its own device, so a 60-finger pair becomes 60 BSIM4 instances.
# Fingers with the same gate, bulk, model and length whose source and drain join the same two
# nets are written as one instance with their widths, areas and perimeters summed and nf set to
# their count. Source and drain are symmetric, so a finger drawn the other way round still
# joins its group, with its areas credited to the net they sit on.

namespace eval merge {}

# A SPICE number with an optional scale suffix (1.5k, 20u, 3meg)
proc merge::number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "unparsed number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc merge::parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
            error "unparsed parameter '$word'"
        }
        dict set values [string tolower $key] [number $value]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            error "a MOSFET without $key"
        }
    }
    return $values
}

# Returns the netlist text with the fingers merged; lines other than MOSFETs pass unchanged.
proc merge::netlist {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            if {[llength $lines] == 0} {
                error "a continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set out {}
    set groups [dict create]
    set order {}
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [llength $words] >= 6
                && [regexp {^sky130_fd_pr__[np]fet_01v8} [lindex $words 5]]} {
            lassign $words name drain gate source bulk model
            set values [parameters [lrange $words 6 end]]
            set length [dict get $values l]
            if {[string compare $drain $source] <= 0} {
                set a $drain; set b $source
                set area_a [dict get $values ad]; set area_b [dict get $values as]
                set perim_a [dict get $values pd]; set perim_b [dict get $values ps]
            } else {
                set a $source; set b $drain
                set area_a [dict get $values as]; set area_b [dict get $values ad]
                set perim_a [dict get $values ps]; set perim_b [dict get $values pd]
            }
            set key [list $a $gate $b $bulk $model $length]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create name $name w 0 nf 0 ad 0 as 0 pd 0 ps 0]
                lappend order $key
                lappend out [list group $key]
            }
            set group [dict get $groups $key]
            dict set group w [expr {[dict get $group w] + [dict get $values w]}]
            set fingers [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
            dict set group nf [expr {[dict get $group nf] + $fingers}]
            dict set group ad [expr {[dict get $group ad] + $area_a}]
            dict set group as [expr {[dict get $group as] + $area_b}]
            dict set group pd [expr {[dict get $group pd] + $perim_a}]
            dict set group ps [expr {[dict get $group ps] + $perim_b}]
            dict set groups $key $group
            incr count
        } else {
            lappend out [list line $line]
        }
    }

    set text {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend text $value
            continue
        }
        lassign $value a gate b bulk model length
        set group [dict get $groups $value]
        lappend text [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $group name] $a $gate $b $bulk $model [dict get $group w] $length \
            [dict get $group nf] [dict get $group ad] [dict get $group as] \
            [dict get $group pd] [dict get $group ps]]
    }
    if {$count == 0} {
        error "no MOSFET in the netlist"
    }
    return [list [join $text \n] $count [llength $order]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED OUT"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set handle [open $source]
        set text [read $handle]
        close $handle
        lassign [merge::netlist $text] merged fingers devices
        set handle [open $target w]
        puts -nonewline $handle $merged
        close $handle
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
    puts "merge_fingers: $fingers fingers into $devices devices"
}
