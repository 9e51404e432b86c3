# Counts read from the logic bench's simulation logs: known answers and bad logs

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts logic.tcl]

proc log_count {name figure} {
    set channel [open [file join $signals::root tests cases $name] r]
    set text [read $channel]
    close $channel
    read_count $text $figure
}

test clean {a clean run reads zero} -body {
    log_count logic_good.log failures
} -result 0

test failing {a failing run reads its count} -body {
    log_count logic_failing.log failures
} -result 17

test missing {a log without the count line fails} -body {
    log_count logic_missing.log failures
} -returnCodes error -result {no "failures = N" line}

test garbled {a count that is not a number fails} -body {
    log_count logic_garbled.log failures
} -returnCodes error -result {cannot read failures "many"}

test repeated {two count lines fail} -body {
    log_count logic_repeated.log failures
} -returnCodes error -result {2 "failures" lines}

test other-name {the count is read under its own name only} -body {
    log_count logic_good.log unknowns
} -returnCodes error -result {no "unknowns = N" line}

test failed-run {a command that exits non-zero fails} -body {
    set folder [signals::temp_dir logic]
    run_logged [file join $folder run.log] sh -c "echo failures = 0; exit 3"
} -returnCodes error -match glob -result {sh failed, see *run.log*}

cleanupTests
