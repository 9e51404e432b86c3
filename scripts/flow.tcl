#!/usr/bin/env tclsh
# Stock OpenROAD flow for mode_sequencer on sky130hd: routing and timing violations, worst slack
# at the slow and fast corners

package require json
source [file join [file dirname [file normalize [info script]]] wave.tcl]

set design_path sky130hd/mode_sequencer/base
set corners {slow fast}

proc read_metrics {path} {
    set text [wave::read_text $path]
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "$path: not a metrics file"
    }
    return $metrics
}

proc metric {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set value [dict get $metrics $key]
    if {![wave::is_number $value]} {
        error "$path: $key is \"$value\""
    }
    return $value
}

proc count_metric {metrics key path} {
    set value [metric $metrics $key $path]
    if {$value < 0 || $value != int($value)} {
        error "$path: $key is \"$value\""
    }
    return [expr {int($value)}]
}

# Lines "CORNER setup|hold SLACK_NS", one for each corner and check
proc read_corner_slack {path corners} {
    set slack {}
    set line 0
    foreach row [split [wave::read_text $path] \n] {
        incr line
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields corner check value
        if {[llength $fields] != 3 || $corner ni $corners || $check ni {setup hold}
                || ![wave::is_number $value] || [dict exists $slack $corner $check]} {
            error "$path: line $line: cannot read \"$row\""
        }
        dict set slack $corner $check $value
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slack $corner $check]} {
                error "$path: no $check slack at $corner"
            }
        }
    }
    return $slack
}

# Figures of a finished flow from its logs and reports folders
proc figures {logs reports corners} {
    set route_path [file join $logs 5_2_route.json]
    set final_path [file join $logs 6_report.json]
    set route [read_metrics $route_path]
    set final [read_metrics $final_path]

    set parts [list drc [count_metric $route detailedroute__route__drc_errors $route_path] \
                   antenna [count_metric $route detailedroute__antenna__violating__nets $route_path]]
    foreach {name key} {
        setup setup_violation_count hold hold_violation_count
        slew max_slew capacitance max_cap fanout max_fanout
    } {
        lappend parts $name [count_metric $final finish__timing__drv__$key $final_path]
    }
    set violations [tcl::mathop::+ {*}[dict values $parts]]

    set slack [read_corner_slack [file join $reports 6_corner_slack.rpt] $corners]
    set result [dict create parts $parts violations $violations]
    foreach corner $corners {
        dict set result slack_$corner [expr {min([dict get $slack $corner setup],
                                                 [dict get $slack $corner hold])}]
    }
    return $result
}

proc main {} {
    global design_path corners
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }

    # a signoff run keeps the flow in its own run folder
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file join $::env(SIGNOFF_DIR) flow]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set start [clock milliseconds]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                     WORK_HOME=$work NUM_CORES=2 >& $log} message]} {
        error "the flow failed, see $log: $message"
    }
    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]

    set result [figures [file join $work logs $design_path] \
                        [file join $work reports $design_path] $corners]
    puts [format "flow time: %.1f min" $minutes]
    puts "violations by kind: [dict get $result parts]"
    puts "violations = [dict get $result violations]"
    foreach corner $corners {
        puts [format "slack_%s_ns = %.4f" $corner [dict get $result slack_$corner]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
