#!/usr/bin/env tclsh
# Sequencer bench and reset test, compiled from source: failures and unknowns

# The one line "NAME = N" of a simulation log
proc read_count {text name} {
    set found [regexp -all -inline -line "^$name = (\\S*)\\s*$" $text]
    if {[llength $found] == 0} {
        error "no \"$name = N\" line"
    }
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] \"$name\" lines"
    }
    set value [lindex $found 1]
    if {![regexp {^[0-9]+$} $value]} {
        error "cannot read $name \"$value\""
    }
    return [scan $value %d]
}

# Runs a command into a log and returns the log; a non-zero exit is an error.
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see $log: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    # a signoff run keeps its images and logs in its own run folder
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set build [file join $::env(SIGNOFF_DIR) logic]
    } else {
        set build build/logic
    }
    file mkdir $build

    set flags {-g2012 -Wall -Wno-timescale -I tests/rtl}
    set sources {tests/rtl/fout_model.sv rtl/mode_sequencer.sv}
    set counts {}
    foreach {top name} {mode_sequencer_bench failures mode_sequencer_reset unknowns} {
        set image $build/$top.vvp
        file delete $image
        run_logged $build/$top.compile.log iverilog {*}$flags -s $top -o $image \
            tests/rtl/$top.sv {*}$sources
        set text [run_logged $build/$top.log vvp -n $image]
        set shown 0
        foreach line [split $text \n] {
            if {[regexp {^coverage: } $line]} {
                puts $line
            } elseif {[regexp {^(FAIL|UNKNOWN) } $line] && [incr shown] <= 20} {
                puts $line
            }
        }
        if {$shown > 20} {
            puts "[expr {$shown - 20}] more in $build/$top.log"
        }
        dict set counts $name [read_count $text $name]
    }

    dict for {name count} $counts {
        puts "$name = $count"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
