#!/usr/bin/env tclsh
# Data and labels of the datasheet curves, from a signoff run's spec folder

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval plot {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable push_corners {tt ss_cold ss_hot}
    variable supplies {1.62 1.80 1.98}
    variable ripple 20e6
    variable threshold 0.3
}

# Netlist of the core in a bench run, from the header that signoff writes into cells.spice
proc plot::netlist {folder} {
    set path [file join $folder cells.spice]
    set text [wave::read_text $path]
    if {[regexp -line {^\* core, extracted} $text]} {
        return "extracted core"
    }
    if {[regexp -line {^\* core$} $text]} {
        return "schematic"
    }
    error "$path: no core in the bench's cells"
}

# One netlist for several bench runs
proc plot::common_netlist {folders} {
    set found {}
    foreach folder $folders {
        dict lappend found [netlist $folder] $folder
    }
    if {[dict size $found] != 1} {
        error "runs disagree on the netlist: $found"
    }
    lindex [dict keys $found] 0
}

# name = value lines of a post.log
proc plot::figures {folder} {
    set path [file join $folder post.log]
    set text [wave::read_text $path]
    set result [dict create path $path]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}

# One figure of a post.log, which must be a number
proc plot::value {figures name} {
    if {![dict exists $figures $name]} {
        error "[dict get $figures path]: no figure $name"
    }
    set value [dict get $figures $name]
    if {![wave::is_number $value]} {
        error "[dict get $figures path]: $name = $value is not a number"
    }
    return $value
}

# Run folder of a bench at a corner
proc plot::folder {spec bench corner} {
    set folder [file join $spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "$folder: no such run folder"
    }
    return $folder
}

# Data file and gnuplot labels of one plot
proc plot::write {out name text labels} {
    set channel [open [file join $out $name.dat] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $out ${name}_labels.gp] w]
    foreach {variable value} $labels {
        puts $channel "$variable = \"[string map {\" '} $value]\""
    }
    close $channel
}

# Start-up: peak of every period after en, in both modes at tt
proc plot::startup {spec out en_time} {
    variable threshold
    set folder [folder $spec tank tt]
    set figures [figures $folder]
    set text ""
    set labels [list title "Start-up from en, tank bench at tt, [netlist $folder]"]
    foreach mode {low high} {
        set data [wave::read_data [file join $folder tank_$mode.dat]]
        set times [wave::column $data time]
        set peaks [wave::cycle_peaks $times [wave::column $data vd] -from $en_time]
        if {[llength $peaks] < 10} {
            error "tank_$mode.dat: [llength $peaks] periods after en, at least 10 needed"
        }
        set delay [value $figures t_${mode}_ns]
        set frequency [value $figures f_${mode}_ghz]

        # The envelope must pass the threshold within two periods of the bench's start-up time,
        # or the en time given here is not the bench's.
        set crossing ""
        foreach cycle $peaks {
            if {[lindex $cycle 2] > $threshold} {
                set crossing [expr {1e9 * ([lindex $cycle 1] - $en_time)}]
                break
            }
        }
        if {$crossing eq "" || abs($crossing - $delay) > 2.0 / $frequency} {
            error [format "tank_%s.dat: the envelope passes %.0f mV at %s ns, the bench's t_%s_ns is %.3f" \
                $mode [expr {1e3 * $threshold}] [expr {$crossing eq "" ? "no time" : [format %.3f $crossing]}] \
                $mode $delay]
        }

        append text "# $mode mode: ns from en, peak of the period in mV\n"
        foreach cycle $peaks {
            lassign $cycle start end peak
            append text [format "%.4f %.4f\n" [expr {1e9 * (($start + $end) / 2.0 - $en_time)}] [expr {1e3 * $peak}]]
        }
        append text "\n\n"
        lappend labels key_$mode [format "%s mode, %.3f GHz, %.1f ns to 300 mV" $mode $frequency $delay]
    }
    write $out startup $text $labels
}

# Frequency change from 1.80 V and ratio over supply, push bench
proc plot::supply {spec out} {
    variable push_corners
    variable supplies
    set folders [lmap corner $push_corners {folder $spec push $corner}]
    set labels [list title "Frequency and ratio over supply, push bench, [common_netlist $folders]"]
    set text ""
    foreach corner $push_corners folder $folders {
        set figures [figures $folder]
        foreach vdd $supplies {
            set tag [string map {. p} $vdd]
            foreach mode {low high} {
                set frequency($mode,$vdd) [value $figures f_${mode}_${tag}_ghz]
            }
        }
        append text "# $corner: vdd, f_low and f_high in GHz, their change from 1.80 V in ppm, ratio\n"
        foreach vdd $supplies {
            set low $frequency(low,$vdd)
            set high $frequency(high,$vdd)
            append text [format "%.2f %.9f %.9f %.2f %.2f %.8f\n" $vdd $low $high \
                [expr {1e6 * ($low / $frequency(low,1.80) - 1.0)}] \
                [expr {1e6 * ($high / $frequency(high,1.80) - 1.0)}] [expr {$low / $high}]]
        }
        append text "\n\n"
        lappend labels key_$corner [string map {_ " "} $corner]
    }
    write $out supply $text $labels
}

# Ratio at the corners and of the mismatch samples at tt, tank bench
proc plot::ratio {spec out samples} {
    variable corners
    if {![string is integer -strict $samples] || $samples < 1} {
        error "sample count \"$samples\" is not a positive whole number"
    }
    set names $corners
    for {set k 1} {$k <= $samples} {incr k} {
        lappend names tt_sample_$k
    }
    set folders [lmap name $names {folder $spec tank $name}]
    set netlist [common_netlist $folders]
    foreach name $names folder $folders {
        set ratio($name) [value [figures $folder] ratio]
    }

    # corners at 1 to 5 and samples from 7, with a gap between the groups
    set text "# corners: position, name, ratio, change from tt in ppm\n"
    set position 0
    foreach name $names {
        incr position
        if {$name eq "tt_sample_1"} {
            append text "\n\n# mismatch samples at tt\n"
            incr position
        }
        set label [expr {[string match tt_sample_* $name] ? [string range $name 10 end] : $name}]
        append text [format "%d \"%s\" %.8f %.1f\n" $position [string map {_ " "} $label] $ratio($name) \
            [expr {1e6 * ($ratio($name) / $ratio(tt) - 1.0)}]]
    }
    append text "\n\n"
    write $out ratio $text [list title "Ratio over the corners and $samples mismatch samples, tank bench, $netlist" \
        tt [format %.8f $ratio(tt)]]
}

# Period-by-period frequency over the ripple window and its 20 MHz fit, both modes at tt
proc plot::spur {spec out start length} {
    variable ripple
    set end [expr {$start + $length}]
    set folder [folder $spec spur tt]
    set figures [figures $folder]
    set text ""
    set labels [list title "Frequency deviation under 20 mV of 20 MHz on vdiv, spur bench at tt, [netlist $folder]"]
    foreach mode {low high} {
        set data [wave::read_data [file join $folder spur_$mode.dat]]
        lassign [wave::cycle_frequencies [wave::column $data time] [wave::column $data vd] \
            -from $start -to $end] middles frequencies
        if {[lindex $middles end] - [lindex $middles 0] < 3.5 / $ripple} {
            error "spur_$mode.dat: the periods span less than the window"
        }
        set fit [wave::tone_fit $middles $frequencies $ripple]
        set deviation [expr {hypot([dict get $fit cosine], [dict get $fit sine])}]
        set level [wave::spur_dbc $deviation $ripple]

        # The fit must give the bench's own figure, or the window here is not the bench's.
        set bench [value $figures spur_${mode}_dbc]
        if {abs($level - $bench) > 0.05} {
            error [format "spur_%s.dat: %.2f dBc over this window, the bench gives %.2f dBc" $mode $level $bench]
        }

        # offset and slope of the fit are taken off, so that both modes sit on zero
        append text "# $mode mode: ns, period frequency less the fitted offset and slope in kHz, fitted tone in kHz\n"
        set trend [dict replace $fit cosine 0.0 sine 0.0]
        set tone [dict replace $fit offset 0.0 slope 0.0]
        foreach t $middles frequency $frequencies {
            append text [format "%.4f %.4f %.4f\n" [expr {1e9 * $t}] \
                [expr {1e-3 * ($frequency - [wave::tone_value $trend $ripple $t])}] \
                [expr {1e-3 * [wave::tone_value $tone $ripple $t]}]]
        }
        append text "\n\n"
        lappend labels key_$mode [format "%s mode, %.1f kHz peak, %.1f dBc" $mode [expr {1e-3 * $deviation}] $bench]
    }
    write $out spur $text $labels
}

# Two columns of bead pH and ratio change in ppm, from the model
proc plot::read_bead {path} {
    if {![file isfile $path]} {
        error "$path: no such file (make model-bead writes it)"
    }
    set lines [split [wave::read_text $path] \n]
    set rows {}
    set number 0
    set previous 0.0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path: line $number: [llength $fields] fields, expected bead pH and ratio change ppm"
        }
        foreach field $fields {
            if {![wave::is_number $field]} {
                error "$path: line $number: \"$field\" is not a number"
            }
        }
        lassign $fields bead change
        if {$bead <= $previous} {
            error "$path: line $number: bead $bead pH does not follow $previous pH upwards"
        }
        if {$change == 0.0} {
            error "$path: line $number: no ratio change at $bead pH"
        }
        set previous $bead
        lappend rows [list $bead $change]
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] rows, at least 2 needed"
    }
    return $rows
}

# Bead response of the model, with the bead bench's 3 pH point and its limits
proc plot::bead {path spec out} {
    set rows [read_bead $path]
    set folder [folder $spec bead tt]
    set drop [value [figures $folder] drop_ppm]
    set text "# model: bead pH, ratio change ppm\n"
    foreach row $rows {
        append text [format "%.6g %.6g\n" {*}$row]
    }
    append text "\n\n# bead bench: bead pH, ratio drop ppm, limits\n"
    append text [format "3 %.2f 565 685\n\n\n" $drop]
    write $out bead $text [list title "Ratio change for a bead on L1, L2 and M, model and bead bench" \
        key_model "model" key_bench [format "bead bench, tt, %s, %.0f ppm" [netlist $folder] $drop]]
}

proc plot::main {arguments} {
    set usage "usage: plot_data.tcl startup SPEC OUT EN_TIME_S | supply SPEC OUT | ratio SPEC OUT SAMPLES\
        | spur SPEC OUT START_S LENGTH_S | bead FILE SPEC OUT"
    set counts {startup 4 supply 3 ratio 4 spur 5 bead 4}
    set kind [lindex $arguments 0]
    if {![dict exists $counts $kind] || [llength $arguments] != [dict get $counts $kind]} {
        error $usage
    }
    set arguments [lrange $arguments 1 end]
    if {$kind eq "bead"} {
        lassign $arguments path spec out
    } else {
        lassign $arguments spec out
    }
    if {![file isdirectory $spec]} {
        error "$spec: no such run folder"
    }
    if {![file isdirectory $out]} {
        error "$out: no such output folder"
    }
    foreach number [lrange $arguments 2 end] {
        if {$kind ne "bead" && ![wave::is_number $number]} {
            error "\"$number\" is not a number\n$usage"
        }
    }
    switch -- $kind {
        startup { startup $spec $out [lindex $arguments 2] }
        supply { supply $spec $out }
        ratio { ratio $spec $out [lindex $arguments 2] }
        spur { spur $spec $out {*}[lrange $arguments 2 3] }
        bead { bead $path $spec $out }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr "plot_data: $message"
        exit 1
    }
}
