# Figures of the stock flow from its metrics and corner slack report: known answers and bad input

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts flow.tcl]
set cases [file join $signals::root tests cases]

# A finished flow's files from the named cases, in one folder as logs and reports; "" leaves one out
proc flow_figures {route final slack} {
    set folder [signals::temp_dir flow]
    foreach {name target} [list $route 5_2_route.json $final 6_report.json $slack 6_corner_slack.rpt] {
        if {$name ne ""} {
            file copy [file join $::cases $name] [file join $folder $target]
        }
    }
    figures $folder $folder {slow fast}
}

test known {violations summed over routing and timing, worst of setup and hold at each corner} -body {
    set result [flow_figures flow_route.json flow_final.json flow_slack.rpt]
    list [dict get $result violations] [dict get $result slack_slow] [dict get $result slack_fast]
} -result {7 -0.5 0.05}

test parts {each kind counted on its own} -body {
    dict get [flow_figures flow_route.json flow_final.json flow_slack.rpt] parts
} -result {drc 3 antenna 1 setup 2 hold 0 slew 0 capacitance 1 fanout 0}

test swapped {hold worse at slow and setup worse at fast, lines in another order} -body {
    set result [flow_figures flow_route.json flow_final.json flow_slack_swapped.rpt]
    list [dict get $result slack_slow] [dict get $result slack_fast]
} -result {-0.03 0.1}

test no-route {missing routing metrics fail} -body {
    flow_figures "" flow_final.json flow_slack.rpt
} -returnCodes error -match glob -result {*5_2_route.json: no such file}

test no-report {missing corner slack report fails} -body {
    flow_figures flow_route.json flow_final.json ""
} -returnCodes error -match glob -result {*6_corner_slack.rpt: no such file}

test truncated-metrics {truncated metrics file fails} -body {
    flow_figures flow_route.json flow_final_truncated.json flow_slack.rpt
} -returnCodes error -match glob -result {*6_report.json: not a metrics file}

test missing-count {metrics without the hold violation count fail} -body {
    flow_figures flow_route.json flow_final_no_hold.json flow_slack.rpt
} -returnCodes error -match glob -result {*no finish__timing__drv__hold_violation_count}

test fraction {a count that is not whole fails} -body {
    flow_figures flow_route.json flow_final_fraction.json flow_slack.rpt
} -returnCodes error -match glob -result {*setup_violation_count is "0.5"}

test short-report {a corner without its hold slack fails} -body {
    flow_figures flow_route.json flow_final.json flow_slack_short.rpt
} -returnCodes error -match glob -result {*no hold slack at fast}

test garbled-report {a slack that is not a number fails} -body {
    flow_figures flow_route.json flow_final.json flow_slack_garbled.rpt
} -returnCodes error -match glob -result {*line 4: cannot read "fast hold nan"}

test repeated-report {a repeated line fails} -body {
    flow_figures flow_route.json flow_final.json flow_slack_repeated.rpt
} -returnCodes error -match glob -result {*line 5: cannot read "fast hold 0.5000"}

cleanupTests
