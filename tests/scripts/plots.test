# Plot data from generated run folders, with known answers and broken inputs

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $signals::root scripts plot_data.tcl]
set cases [file join $signals::root tests cases]

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A bench run folder with its cells header and post.log
proc bench_run {spec bench corner figures {netlist extracted}} {
    set folder [file join $spec $bench $corner]
    set header [expr {$netlist eq "extracted" ? "* core, extracted by the project" : "* core"}]
    write_file [file join $folder cells.spice] "* The cells of bench $bench\n$header\n.subckt core pp pn\n.ends\n"
    set text ""
    foreach {name value} $figures {
        append text "$name = $value\n"
    }
    write_file [file join $folder post.log] $text
    return $folder
}

# gnuplot labels file as a dict
proc labels {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = "(.*)"$} $text] {
        dict set result $name $value
    }
    return $result
}

# data blocks of a plot file, each a list of rows
proc blocks {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach block [regexp -all -inline {(?:[^\n]+\n)+} $text] {
        set rows {}
        foreach line [split [string trim $block] \n] {
            if {[string index $line 0] ne "#"} {
                lappend rows $line
            }
        }
        lappend result $rows
    }
    return $result
}

# netlist and figures

test netlist-1 {extracted core and schematic} -setup {
    set spec [signals::temp_dir plots]
    bench_run $spec tank tt {} extracted
    bench_run $spec spur tt {} schematic
} -body {
    list [plot::netlist [file join $spec tank tt]] [plot::netlist [file join $spec spur tt]]
} -cleanup {
    file delete -force $spec
} -result {{extracted core} schematic}

test netlist-2 {no core in the cells} -setup {
    set spec [signals::temp_dir plots]
    write_file [file join $spec bias tt cells.spice] "* The cells of bench bias\n* tail_mirror\n"
} -body {
    plot::netlist [file join $spec bias tt]
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*no core in the bench's cells}

test netlist-3 {runs on different netlists} -setup {
    set spec [signals::temp_dir plots]
    set folders [list [bench_run $spec tank tt {} extracted] [bench_run $spec tank ss_cold {} schematic]]
} -body {
    plot::common_netlist $folders
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {runs disagree on the netlist*}

test value-1 {missing and garbled figures} -setup {
    set spec [signals::temp_dir plots]
    set folder [bench_run $spec tank tt {ratio 0.51x t_low_ns nan}]
} -body {
    set figures [plot::figures $folder]
    list [catch {plot::value $figures ratio} one] [string match "*ratio = 0.51x is not a number" $one] \
        [catch {plot::value $figures t_low_ns} two] [string match "*t_low_ns = nan is not a number" $two] \
        [catch {plot::value $figures f_low_ghz} three] [string match "*no figure f_low_ghz" $three]
} -cleanup {
    file delete -force $spec
} -result {1 1 1 1 1 1}

test value-2 {no post.log} -setup {
    set spec [signals::temp_dir plots]
    file mkdir [file join $spec tank tt]
} -body {
    plot::figures [file join $spec tank tt]
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {*post.log: no such file}

# start-up: en at 5 ns, 1 mV, logistic growth to 600 and 350 mV; the first whole period is the
# second after en, centred 1.5 periods after it

set startup_times [signals::times 0.0 80e-9 8e-12 17]
set startup_low [signals::startup $startup_times 1.21e9 1e-3 0.6 2e-9 5e-9]
set startup_high [signals::startup $startup_times 2.42e9 1e-3 0.35 1.5e-9 5e-9]
set t_low [expr {1e9 * ([signals::startup_peak 1.21e9 1e-3 0.6 2e-9 5e-9 0.3] - 5e-9)}]
set t_high [expr {1e9 * ([signals::startup_peak 2.42e9 1e-3 0.35 1.5e-9 5e-9 0.3] - 5e-9)}]

proc startup_spec {args} {
    set spec [signals::temp_dir plots]
    set folder [bench_run $spec tank tt [list f_low_ghz 1.21 f_high_ghz 2.42 \
        t_low_ns [format %.3f $::t_low] t_high_ns [format %.3f $::t_high] {*}$args]]
    signals::write [file join $folder tank_low.dat] {time vd} [list $::startup_times $::startup_low]
    signals::write [file join $folder tank_high.dat] {time vd} [list $::startup_times $::startup_high]
    return $spec
}

test startup-1 {envelope of both modes from en} -setup {
    set spec [startup_spec]
    set out [signals::temp_dir plotout]
} -body {
    plot::startup $spec $out 5e-9
    lassign [blocks [file join $out startup.dat]] low high
    set labels [labels [file join $out startup_labels.gp]]
    list [near [lindex $low end 1] 600.0 1.0] [near [lindex $high end 1] 350.0 1.0] \
        [near [lindex $low 0 0] [expr {1.5e9 / 1.21e9}] 0.05] [expr {[lindex $low 0 1] < 2.0}] \
        [dict get $labels title] [string match "low mode, 1.210 GHz, * ns to 300 mV" [dict get $labels key_low]]
} -cleanup {
    file delete -force $spec $out
} -result {1 1 1 1 {Start-up from en, tank bench at tt, extracted core} 1}

test startup-2 {an en time other than the bench's fails} -setup {
    set spec [startup_spec]
    set out [signals::temp_dir plotout]
} -body {
    plot::startup $spec $out 10e-9
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {tank_low.dat: the envelope passes 300 mV at * ns, the bench's t_low_ns is *}

test startup-3 {a start-up time swapped between the modes fails} -setup {
    set spec [startup_spec t_low_ns [format %.3f $t_high] t_high_ns [format %.3f $t_low]]
    set out [signals::temp_dir plotout]
} -body {
    plot::startup $spec $out 5e-9
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {tank_low.dat: the envelope passes 300 mV*}

test startup-4 {missing record} -setup {
    set spec [startup_spec]
    file delete [file join $spec tank tt tank_high.dat]
    set out [signals::temp_dir plotout]
} -body {
    plot::startup $spec $out 5e-9
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {*tank_high.dat: no such file}

test startup-5 {garbled record} -setup {
    set spec [startup_spec]
    file copy -force [file join $cases garbled.dat] [file join $spec tank tt tank_low.dat]
    set out [signals::temp_dir plotout]
} -body {
    plot::startup $spec $out 5e-9
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {*not a number*}

# supply: low +1000 ppm at 1.62 V and -100 ppm at 1.98 V, high +2000 and -300 ppm, so the
# ratio at 1.62 V is 0.5 x 1.001 / 1.002

proc supply_spec {} {
    set spec [signals::temp_dir plots]
    foreach corner {tt ss_cold ss_hot} scale {1.0 0.96 0.955} {
        set low [expr {1.2e9 * $scale}]
        set high [expr {2.4e9 * $scale}]
        set figures {}
        foreach tag {1p62 1p80 1p98} low_ppm {1000 0 -100} high_ppm {2000 0 -300} {
            lappend figures f_low_${tag}_ghz [format %.9f [expr {1e-9 * $low * (1 + 1e-6 * $low_ppm)}]] \
                f_high_${tag}_ghz [format %.9f [expr {1e-9 * $high * (1 + 1e-6 * $high_ppm)}]]
        }
        bench_run $spec push $corner $figures
    }
    return $spec
}

test supply-1 {changes from 1.80 V and the ratio} -setup {
    set spec [supply_spec]
    set out [signals::temp_dir plotout]
} -body {
    plot::supply $spec $out
    set tt [lindex [blocks [file join $out supply.dat]] 0]
    list [lrange [lindex $tt 0] 3 5] [lrange [lindex $tt 1] 3 5] [lrange [lindex $tt 2] 3 5] \
        [llength [blocks [file join $out supply.dat]]] \
        [dict get [labels [file join $out supply_labels.gp]] key_ss_cold]
} -cleanup {
    file delete -force $spec $out
} -result {{1000.00 2000.00 0.49950100} {0.00 0.00 0.50000000} {-100.00 -300.00 0.50010003} 3 {ss cold}}

test supply-2 {one supply missing at one corner} -setup {
    set spec [supply_spec]
    set path [file join $spec push ss_hot post.log]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    write_file $path [regsub -line {^f_high_1p98_ghz = .*$} $text ""]
    set out [signals::temp_dir plotout]
} -body {
    plot::supply $spec $out
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {*ss_hot/post.log: no figure f_high_1p98_ghz}

test supply-3 {corner not run} -setup {
    set spec [supply_spec]
    file delete -force [file join $spec push ss_cold]
    set out [signals::temp_dir plotout]
} -body {
    plot::supply $spec $out
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {*push/ss_cold: no such run folder}

# ratio over the corners and samples

proc ratio_spec {samples} {
    set spec [signals::temp_dir plots]
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} ratio {0.51 0.5102 0.50995 0.51 0.50985} {
        bench_run $spec tank $corner [list ratio $ratio]
    }
    for {set k 1} {$k <= $samples} {incr k} {
        bench_run $spec tank tt_sample_$k [list ratio [expr {0.51 + 1e-5 * $k}]]
    }
    return $spec
}

test ratio-1 {corners and samples against tt} -setup {
    set spec [ratio_spec 3]
    set out [signals::temp_dir plotout]
} -body {
    plot::ratio $spec $out 3
    lassign [blocks [file join $out ratio.dat]] corners samples
    list $corners $samples [dict get [labels [file join $out ratio_labels.gp]] tt]
} -cleanup {
    file delete -force $spec $out
} -result {{{1 "tt" 0.51000000 0.0} {2 "ss cold" 0.51020000 392.2} {3 "ss hot" 0.50995000 -98.0} {4 "ff cold" 0.51000000 0.0} {5 "ff hot" 0.50985000 -294.1}} {{7 "1" 0.51001000 19.6} {8 "2" 0.51002000 39.2} {9 "3" 0.51003000 58.8}} 0.51000000}

test ratio-2 {a sample missing} -setup {
    set spec [ratio_spec 9]
    set out [signals::temp_dir plotout]
} -body {
    plot::ratio $spec $out 10
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {*tank/tt_sample_10: no such run folder}

test ratio-3 {a run without a ratio} -setup {
    set spec [ratio_spec 2]
    bench_run $spec tank ff_cold {f_low_ghz 1.27}
    set out [signals::temp_dir plotout]
} -body {
    plot::ratio $spec $out 2
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {*ff_cold/post.log: no figure ratio}

test ratio-4 {a run without the ff_hot corner} -setup {
    set spec [ratio_spec 2]
    file delete -force [file join $spec tank ff_hot]
    set out [signals::temp_dir plotout]
} -body {
    plot::ratio $spec $out 2
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {*tank/ff_hot: no such run folder}

test ratio-5 {the ten samples of make plots end inside the x range of ratio.gp} -setup {
    set spec [ratio_spec 10]
    set out [signals::temp_dir plotout]
    set channel [open [file join $signals::root doc plots ratio.gp] r]
    set script [read $channel]
    close $channel
} -body {
    plot::ratio $spec $out 10
    lassign [blocks [file join $out ratio.dat]] corners samples
    regexp -line {^set xrange \[(\S+):(\S+)\]$} $script -> left right
    list [lindex $corners end 0] [lindex $samples 0 0] [lindex $samples end 0] \
        [expr {$left < 1 && [lindex $samples end 0] < $right}]
} -cleanup {
    file delete -force $spec $out
} -result {5 7 16 1}

# spur: 4 kHz and 9 kHz peak deviation at 20 MHz, with a frequency slope on the low mode

set spur_times [signals::times 0.0 215e-9 3e-12 53]
set spur_low [lmap t $spur_times {
    expr {0.5 * sin(2.0 * $signals::pi * (1.21e9 * $t + 0.5 * 2e13 * $t * $t)
        + 4e3 / 20e6 * sin(2.0 * $signals::pi * 20e6 * $t))}
}]
set spur_high [signals::fm_sine $spur_times 2.42e9 9e3 20e6 0.3]

proc spur_spec {low_dbc high_dbc} {
    set spec [signals::temp_dir plots]
    set folder [bench_run $spec spur tt [list spur_low_dbc $low_dbc spur_high_dbc $high_dbc]]
    signals::write [file join $folder spur_low.dat] {time vd} [list $::spur_times $::spur_low]
    signals::write [file join $folder spur_high.dat] {time vd} [list $::spur_times $::spur_high]
    return $spec
}

set low_dbc [format %.2f [expr {20.0 * log10(4e3 / 40e6)}]]
set high_dbc [format %.2f [expr {20.0 * log10(9e3 / 40e6)}]]

test spur-1 {slope taken off, tone of the bench's level} -setup {
    set spec [spur_spec $low_dbc $high_dbc]
    set out [signals::temp_dir plotout]
} -body {
    plot::spur $spec $out 10e-9 200e-9
    lassign [blocks [file join $out spur.dat]] low high
    set deviations [lmap row $low {lindex $row 1}]
    set tones [lmap row $high {lindex $row 2}]
    set labels [labels [file join $out spur_labels.gp]]
    list [expr {[tcl::mathfunc::max {*}$deviations] < 6.0}] [expr {[tcl::mathfunc::min {*}$deviations] > -6.0}] \
        [near [tcl::mathfunc::max {*}$tones] 9.0 0.1] [near [tcl::mathfunc::min {*}$tones] -9.0 0.1] \
        [dict get $labels key_low] [dict get $labels key_high]
} -cleanup {
    file delete -force $spec $out
} -result {1 1 1 1 {low mode, 4.0 kHz peak, -80.0 dBc} {high mode, 9.0 kHz peak, -73.0 dBc}}

test spur-2 {a window other than the bench's gives another level and fails} -setup {
    set spec [spur_spec [expr {$low_dbc + 1.0}] $high_dbc]
    set out [signals::temp_dir plotout]
} -body {
    plot::spur $spec $out 10e-9 200e-9
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {spur_low.dat: -80.00 dBc over this window, the bench gives -79.00 dBc}

test spur-3 {window past the record} -setup {
    set spec [spur_spec $low_dbc $high_dbc]
    set out [signals::temp_dir plotout]
} -body {
    plot::spur $spec $out 62e-9 200e-9
} -cleanup {
    file delete -force $spec $out
} -returnCodes error -match glob -result {spur_low.dat: the periods span less than the window}

# tone fit

test tone-fit-1 {offset, slope and tone recovered} -body {
    set times [signals::times 0.0 200e-9 1e-9 23]
    set values [lmap t $times {
        expr {1.2e9 + 3e14 * ($t - 100e-9) + 2.5e5 * cos(2.0 * $signals::pi * 20e6 * $t + 0.7)}
    }]
    set fit [wave::tone_fit $times $values 20e6]
    set worst 0.0
    foreach t $times value $values {
        set worst [expr {max($worst, abs([wave::tone_value $fit 20e6 $t] - $value))}]
    }
    list [near [dict get $fit offset] 1.2e9 1.0] [near [dict get $fit slope] [expr {3e14 * 100e-9}] 1.0] \
        [near [expr {hypot([dict get $fit cosine], [dict get $fit sine])}] 2.5e5 1.0] [expr {$worst < 1.0}]
} -result {1 1 1 1}

# bead file of the model

test bead-1 {the test case reads as seven rows} -body {
    set rows [plot::read_bead [file join $cases bead_model.dat]]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {7 {0.03 -6.25} {30 -6134}}

test bead-2 {model and bead bench} -setup {
    set spec [signals::temp_dir plots]
    bench_run $spec bead tt {drop_ppm 603.37}
    set out [signals::temp_dir plotout]
} -body {
    plot::bead [file join $cases bead_model.dat] $spec $out
    lassign [blocks [file join $out bead.dat]] model bench
    list [llength $model] [lindex $model 4] $bench [dict get [labels [file join $out bead_labels.gp]] key_bench]
} -cleanup {
    file delete -force $spec $out
} -result {7 {3 -624.1} {{3 603.37 565 685}} {bead bench, tt, extracted core, 603 ppm}}

test bead-3 {missing file fails plainly} -body {
    plot::read_bead [file join $cases no_such_bead.dat]
} -returnCodes error -match glob -result {*no_such_bead.dat: no such file (make model-bead writes it)}

foreach {name text message} {
    one_column "0.1 20\n0.3\n" {*line 2: 1 fields, expected bead pH and ratio change ppm}
    three_columns "0.1 20 1\n" {*line 1: 3 fields*}
    garbled "0.1 20\n0.3 6x\n" {*line 2: "6x" is not a number}
    nan "0.1 nan\n0.3 60\n" {*line 1: "nan" is not a number}
    backwards "0.3 60\n0.1 20\n" {*line 2: bead 0.1 pH does not follow 0.3 pH upwards}
    negative "-0.1 20\n0.3 60\n" {*line 1: bead -0.1 pH does not follow 0.0 pH upwards}
    one_row "# header\n0.3 60\n" {*1 rows, at least 2 needed}
    empty "" {*0 rows, at least 2 needed}
} {
    test bead-$name "bead file: $name" -setup {
        set folder [signals::temp_dir bead]
        write_file [file join $folder bead.dat] $text
    } -body {
        plot::read_bead [file join $folder bead.dat]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result $message
}

# command line

test main-1 {unknown plot} -body {
    plot::main {noise /tmp /tmp}
} -returnCodes error -match glob -result {usage: plot_data.tcl *}

test main-2 {no run folder} -body {
    plot::main {supply /nonexistent/spec /tmp}
} -returnCodes error -result {/nonexistent/spec: no such run folder}

test main-3 {garbled en time} -setup {
    set spec [signals::temp_dir plots]
} -body {
    plot::main [list startup $spec $spec 5ns]
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {"5ns" is not a number*}

cleanupTests
