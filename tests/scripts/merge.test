# Finger merging of extracted netlists: known groups, orientation, suffixes and bad input

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts merge_fingers.tcl]

proc read_case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# The merged line of the device whose gate is $gate
proc device {text gate} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]] && [lindex $words 2] eq $gate} {
            return $words
        }
    }
    return {}
}

proc value {words key} {
    foreach word $words {
        if {[regexp "^${key}=(\\S+)\$" $word -> value]} {
            return $value
        }
    }
    return {}
}

test counts {three fingers into two devices} -body {
    lassign [merge::netlist [read_case fingers.spice]] text fingers devices
    list $fingers $devices
} -result {3 2}

test sum {the two fingers of one device add their widths and count} -body {
    lassign [merge::netlist [read_case fingers.spice]] text
    set words [device $text g]
    list [value $words w] [value $words nf] [value $words l]
} -result {4 2 0.15}

test orientation {areas follow the net they sit on, whichever way a finger was drawn} -body {
    lassign [merge::netlist [read_case fingers.spice]] text
    set words [device $text g]
    list [lindex $words 1] [value $words ad] [value $words pd] [lindex $words 3] [value $words as] [value $words ps]
} -result {a 1 6 b 0.5 4}

test suffix {a scale suffix and a continuation line are read} -body {
    lassign [merge::netlist [read_case fingers.spice]] text
    set words [device $text b]
    list [value $words ad] [value $words ps] [value $words w]
} -result {1500 2 3}

test other-lines {lines other than MOSFETs pass unchanged} -body {
    lassign [merge::netlist [read_case fingers.spice]] text
    expr {[string first "C0 a vss 1.5e-15" $text] >= 0 && [string first ".ends pair" $text] >= 0}
} -result 1

test garbled {a garbled parameter fails} -body {
    merge::netlist "X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=x as=1 pd=1 ps=1"
} -returnCodes error -match glob -result {unparsed number*}

test missing {a MOSFET without its width fails} -body {
    merge::netlist "X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.15 ad=1 as=1 pd=1 ps=1"
} -returnCodes error -result {a MOSFET without w}

test empty {a netlist with no MOSFET fails} -body {
    merge::netlist "* nothing\n.subckt x a\n.ends x"
} -returnCodes error -result {no MOSFET in the netlist}

cleanupTests
