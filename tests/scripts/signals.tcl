# Known test signals and wrdata-style files for the script tests

namespace eval signals {
    variable pi [expr {acos(-1)}]
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Fresh folder under the system temporary folder
proc signals::temp_dir {name} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set path [file join $base furtwin-$name-[pid]-[clock clicks]]
    file mkdir $path
    return $path
}

# Uneven sample times from start to end, steps between 0.5 and 1.5 of step
proc signals::times {start end step seed} {
    expr {srand($seed)}
    set result {}
    set t $start
    while {$t < $end} {
        lappend result $t
        set t [expr {$t + $step * (0.5 + rand())}]
    }
    lappend result $end
    return $result
}

# Sine of frequency f and amplitude a, zero and rising at t0
proc signals::sine {times f a {t0 0.0}} {
    variable pi
    lmap t $times {expr {$a * sin(2.0 * $pi * $f * ($t - $t0))}}
}

# Columns written as ngspice wrdata writes them with wr_vecnames and wr_singlescale
proc signals::write {path names columns} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-20s $name}] {}]"
    set format " [string repeat {%.12e  } [llength $names]]"
    foreach row [Transpose $columns] {
        puts $channel [format $format {*}$row]
    }
    close $channel
}

proc signals::Transpose {columns} {
    set rows {}
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [lmap column $columns {lindex $column $i}]
    }
    return $rows
}

# Oscillator start-up: logistic envelope from a0 to a_final with growth constant tau
proc signals::startup {times f a0 a_final tau t_en} {
    lmap t $times {StartupValue $t $f $a0 $a_final $tau $t_en}
}

proc signals::StartupValue {t f a0 a_final tau t_en} {
    variable pi
    if {$t < $t_en} {
        return 0.0
    }
    set envelope [expr {$a_final / (1.0 + ($a_final / $a0 - 1.0) * exp(-($t - $t_en) / $tau))}]
    expr {$envelope * sin(2.0 * $pi * $f * ($t - $t_en))}
}

# Time of the first start-up crest above a level, searched on a 1/2000 period grid
proc signals::startup_peak {f a0 a_final tau t_en level} {
    for {set k 0} {$k < 100000} {incr k} {
        set crest [expr {$t_en + (0.25 + 0.5 * $k) / $f}]
        set best $crest
        set highest 0.0
        for {set j -100} {$j <= 100} {incr j} {
            set t [expr {$crest + $j / (2000.0 * $f)}]
            set value [expr {abs([StartupValue $t $f $a0 $a_final $tau $t_en])}]
            if {$value > $highest} {
                set highest $value
                set best $t
            }
        }
        if {$highest > $level} {
            return $best
        }
    }
    error "envelope never reaches $level"
}

# Sine with sinusoidal frequency modulation of peak deviation df at fm
proc signals::fm_sine {times f df fm a} {
    variable pi
    set index [expr {$df / $fm}]
    lmap t $times {
        expr {$a * sin(2.0 * $pi * $f * $t + $index * sin(2.0 * $pi * $fm * $t))}
    }
}

# Run a post script in a folder, returning status, figures and stderr
proc signals::run_post {script folder args} {
    variable root
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set errors [file join [temp_dir stderr] stderr.txt]
    set status 0
    set start [pwd]
    cd $root
    if {[catch {exec [info nameofexecutable] [file join scripts $script] {*}$args 2> $errors} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            set output "$output"
        }
    }
    cd $start
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved

    set channel [open $errors]
    set stderr [read $channel]
    close $channel
    file delete -force [file dirname $errors]

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict create status $status figures $figures stderr $stderr output $output
}
