# Data file reading: good files read, every damaged file raises an error

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts wave.tcl]
set cases [file join $signals::root tests cases]

test read-1 {columns by name} -body {
    set data [wave::read_data [file join $cases good.dat]]
    list [dict get $data names] [wave::column $data time] [wave::column $data vd]
} -result {{time vd fout} {0.0 1e-12 2.5e-12 4e-12} {0.0 0.1 -0.2 0.3}}

test read-2 {missing file} -body {
    wave::read_data [file join $cases nothing_here.dat]
} -returnCodes error -match glob -result {*nothing_here.dat: no such file}

test read-3 {empty file} -body {
    wave::read_data [file join $cases empty.dat]
} -returnCodes error -match glob -result {*empty file}

test read-4 {header without rows} -body {
    wave::read_data [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*no data}

test read-5 {missing column} -body {
    wave::column [wave::read_data [file join $cases good.dat]] mode
} -returnCodes error -match glob -result {*no column "mode"*}

test read-6 {non-numeric field} -body {
    wave::read_data [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*line 4: not a number*}

test read-7 {nan field} -body {
    wave::read_data [file join $cases nan.dat]
} -returnCodes error -match glob -result {*line 3: not a number*}

test read-8 {infinite field} -body {
    wave::read_data [file join $cases inf.dat]
} -returnCodes error -match glob -result {*line 3: not a number*}

test read-9 {ragged row} -body {
    wave::read_data [file join $cases ragged.dat]
} -returnCodes error -match glob -result {*line 3: expected 3 numbers}

test read-10 {file cut inside a number} -body {
    wave::read_data [file join $cases truncated_number.dat]
} -returnCodes error -match glob -result {*truncated}

test read-11 {file cut where the digits left still read as a number} -body {
    wave::read_data [file join $cases truncated.dat]
} -returnCodes error -match glob -result {*truncated}

test read-12 {file cut inside a row} -body {
    wave::read_data [file join $cases truncated_row.dat]
} -returnCodes error -match glob -result {*truncated}

test read-13 {time running backwards} -body {
    wave::read_data [file join $cases backwards.dat]
} -returnCodes error -match glob -result {*line 4: time 1e-12 does not increase}

test read-14 {repeated time} -body {
    wave::read_data [file join $cases repeated.dat]
} -returnCodes error -match glob -result {*line 4: time 1e-12 does not increase}

test read-15 {numbers run together} -body {
    wave::read_data [file join $cases glued.dat]
} -returnCodes error -match glob -result {*line 3: not a number*}

test read-16 {first column not time} -body {
    wave::read_data [file join $cases no_time.dat]
} -returnCodes error -match glob -result {*first column is "vd", expected time}

test read-17 {written file reads back exactly} -setup {
    set folder [signals::temp_dir read]
} -body {
    set times [signals::times 0.0 1e-9 5e-12 3]
    set values [signals::sine $times 2.4e9 0.3]
    signals::write [file join $folder wave.dat] {time vd} [list $times $values]
    set data [wave::read_data [file join $folder wave.dat]]
    set worst 0.0
    foreach a [wave::column $data vd] b $values {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [llength [wave::column $data time]] [expr {[llength $times] == [llength [wave::column $data time]]}] \
        [expr {$worst < 1e-12}]
} -cleanup {
    file delete -force $folder
} -match glob -result {* 1 1}

cleanupTests
