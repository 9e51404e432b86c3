# Device sizes that a bench copies from a cell, checked against the cell

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]

# w and l of one instance in a SPICE file
proc instance_size {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            if {![regexp {\mw=([0-9.]+)\s+l=([0-9.]+)} $line -> w l]} {
                error "$name in $path has no w and l"
            }
            return [list $w $l]
        }
    }
    error "no instance $name in $path"
}

set root $signals::root
set cell [file join $root cells gm_cell.spice]
set bench [file join $root benches gm_ac.sp]

test copies-1 {the gm_ac bench's MIM pair is the cell's tank MIM pair} -body {
    list [instance_size $bench xmim1] [instance_size $bench xmim2]
} -result [list [instance_size $cell xct1] [instance_size $cell xct2]]

test copies-2 {a missing instance fails} -body {
    instance_size $cell xnone
} -returnCodes error -match glob -result {no instance xnone in *}

test copies-3 {a line without sizes fails} -body {
    instance_size $cell .ends
} -returnCodes error -match glob -result {.ends in * has no w and l}

cleanupTests
