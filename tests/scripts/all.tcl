#!/usr/bin/env tclsh
# Script tests, each file in its own tclsh

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# A file that crashes or prints no summary counts as one failure, and a skipped test as failed.
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}
foreach path $files {
    set name [file tail $path]
    set crashed [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    set pattern "$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)"
    if {![regexp $pattern $output -> total pass skip fail]} {
        puts "$name: no summary line, counted as one failure"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "$name: ran no test, counted as one failure"
        incr failed
    }
    if {$crashed && $fail == 0} {
        puts "$name: exited abnormally, counted as one failure"
        incr failed
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
