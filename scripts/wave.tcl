# Waveform measurements for the furtwin benches

package require Tcl 8.6
package require math::linearalgebra

namespace eval wave {
    # low mode below this frequency, high mode at or above
    variable mode_split 1.75e9

    # Delay from en to the opening of a measurement window, set by each post script from its
    # bench; a window opens later if the envelope has not settled by then.
    variable window_delay 40e-9
}

# Option dict from defaults and caller arguments
proc wave::Options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options must come in pairs: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option $key, expected one of: [dict keys $defaults]"
        }
        dict set options $key $value
    }
    return $options
}

# Whole text of a file that must exist
proc wave::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a deck into a folder and run ngspice on it there. An ngspice error, a singular matrix or a
# step too small voids the run, even where ngspice exits 0.
proc wave::run_deck {folder name text} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    set saved [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $saved
    if {$status} {
        error "$name: ngspice failed: $message (see $log)"
    }
    set text [read_text $log]
    foreach pattern {{(?n)^Error\M.*$} {(?n)^.*singular matrix.*$} {(?n)^.*[Tt]imestep too small.*$}} {
        if {[regexp $pattern $text line]} {
            error "$name: $line (see $log)"
        }
    }
}

# Decimal number, without inf or nan
proc wave::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read a wrdata file into a dict of columns
proc wave::read_data {path} {
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        error "$path: empty file"
    }

    # wrdata ends every row with a newline, so a file without one was cut off
    if {[string index $text end] ne "\n"} {
        error "$path: last line has no newline, the file is truncated"
    }

    # header
    set split [string first \n $text]
    if {$split < 0} {
        error "$path: header line only, no data"
    }
    set names [regexp -all -inline {\S+} [string range $text 0 $split-1]]
    if {[lindex $names 0] ne "time"} {
        error "$path: first column is \"[lindex $names 0]\", expected time"
    }
    if {[llength $names] < 2} {
        error "$path: no signal column"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: repeated column name in \"$names\""
    }
    set body [string trimright [string range $text $split+1 end]]
    if {$body eq ""} {
        error "$path: header line only, no data"
    }

    # Reject, before the row scan, every character that cannot be in a decimal number and
    # every pair of numbers run together (1.2.3, 1-2, 1e5.3). scan would read inf and nan
    # and would split a run-together pair into two fields.
    set garbled {[^-+0-9eE.\s]|[0-9.][-+]|\.[0-9]*\.|[eE][-+]?[0-9]*\.}
    if {[regexp -indices -- $garbled $body where]} {
        set offset [lindex $where 0]
        set line [expr {[regexp -all \n [string range $body 0 $offset]] + 2}]
        error "$path: line $line: not a number near \"[string range $body $offset $offset+11]\""
    }

    set count [llength $names]
    if {[catch {ScanRows [split $body \n] $count} columns details]} {
        if {[lrange [dict get $details -errorcode] 0 1] ne {WAVE ROW}} {
            error $columns [dict get $details -errorinfo]
        }
        error "$path: line [expr {$columns + 1}]: expected $count numbers"
    }

    set previous -Inf
    set line 1
    foreach time [lindex $columns 0] {
        incr line
        if {$time <= $previous} {
            error "$path: line $line: time $time does not increase"
        }
        set previous $time
    }

    set data [dict create path $path names $names columns {}]
    foreach name $names column $columns {
        dict set data columns $name $column
    }
    return $data
}

# Scan rows of count numbers, failing with the row number
proc wave::ScanRows {lines count} {
    # The loop is built for the column count so that scan writes straight into variables.
    set variables {}
    set setup ""
    set append ""
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend variables value$k
        append setup "set column$k {}\n"
        append append "lappend column$k \$value$k\n"
        lappend result "\$column$k"
    }
    set format "[string repeat {%f } $count]%s"
    set body "$setup
        set row 0
        foreach line \$lines {
            incr row
            if {\[scan \$line [list $format] $variables rest\] != $count} {
                return -code error -errorcode \[list WAVE ROW \$row\] \$row
            }
            $append
        }
        list [join $result]"
    apply [list lines $body] $lines
}

# One column of a data dict
proc wave::column {data name} {
    if {![dict exists $data columns $name]} {
        error "[dict get $data path]: no column \"$name\" (columns: [dict get $data names])"
    }
    dict get $data columns $name
}

# First index whose time is at or after t
proc wave::index_at {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Index range covered by -from and -to
proc wave::Range {times from to} {
    set first 0
    set last [expr {[llength $times] - 1}]
    if {$from ne ""} {
        set first [index_at $times $from]
    }
    if {$to ne ""} {
        set last [expr {[index_at $times $to] - 1}]
        if {$last + 1 < [llength $times] && [lindex $times $last+1] == $to} {
            incr last
        }
    }
    list $first $last
}

# Interpolated times at which a signal passes a level
proc wave::crossings {times values args} {
    set options [Options {-level 0.0 -edge rise -from {} -to {}} $args]
    set level [dict get $options -level]
    set edge [dict get $options -edge]
    if {$edge ni {rise fall both}} {
        error "edge must be rise, fall or both, not \"$edge\""
    }
    set rise [expr {$edge ne "fall"}]
    set fall [expr {$edge ne "rise"}]
    lassign [Range $times [dict get $options -from] [dict get $options -to]] first last

    set result {}
    if {$last <= $first} {
        return $result
    }
    set t0 [lindex $times $first]
    set y0 [lindex $values $first]
    foreach t [lrange $times $first+1 $last] y [lrange $values $first+1 $last] {
        if {($rise && $y0 < $level && $y >= $level) || ($fall && $y0 > $level && $y <= $level)} {
            lappend result [expr {$t0 + ($level - $y0) * ($t - $t0) / ($y - $y0)}]
        }
        set t0 $t
        set y0 $y
    }
    return $result
}

# Mean frequency from rising crossings over at least -cycles periods
proc wave::frequency {times values args} {
    set options [Options {-level 0.0 -from {} -to {} -cycles 100} $args]
    set edges [crossings $times $values -level [dict get $options -level] \
        -from [dict get $options -from] -to [dict get $options -to]]
    set cycles [expr {[llength $edges] - 1}]
    if {$cycles < [dict get $options -cycles]} {
        error "[Span $options]: [expr {max($cycles, 0)}] periods, at least [dict get $options -cycles] needed"
    }
    expr {$cycles / ([lindex $edges end] - [lindex $edges 0])}
}

# Readable time span of -from and -to for messages
proc wave::Span {options} {
    set from [dict get $options -from]
    set to [dict get $options -to]
    set text "record"
    if {$from ne ""} {
        append text [format " from %.3f ns" [expr {$from * 1e9}]]
    }
    if {$to ne ""} {
        append text [format " to %.3f ns" [expr {$to * 1e9}]]
    }
    return $text
}

# Period-by-period frequencies and the mid time of each period
proc wave::cycle_frequencies {times values args} {
    set options [Options {-level 0.0 -from {} -to {}} $args]
    set edges [crossings $times $values -level [dict get $options -level] \
        -from [dict get $options -from] -to [dict get $options -to]]
    if {[llength $edges] < 2} {
        error "[Span $options]: no complete period"
    }
    set middles {}
    set frequencies {}
    set previous [lindex $edges 0]
    foreach edge [lrange $edges 1 end] {
        lappend middles [expr {($previous + $edge) / 2.0}]
        lappend frequencies [expr {1.0 / ($edge - $previous)}]
        set previous $edge
    }
    list $middles $frequencies
}

# Peak of a sampled maximum, refined by a parabola through its neighbours
proc wave::Vertex {times values index} {
    set t1 [lindex $times $index]
    set y1 [lindex $values $index]
    if {$index < 1 || $index + 1 >= [llength $times]} {
        return [list $t1 $y1]
    }
    set u0 [expr {[lindex $times $index-1] - $t1}]
    set u2 [expr {[lindex $times $index+1] - $t1}]
    set d0 [expr {[lindex $values $index-1] - $y1}]
    set d2 [expr {[lindex $values $index+1] - $y1}]
    set a [expr {($d0 / $u0 - $d2 / $u2) / ($u0 - $u2)}]
    if {$a >= 0.0} {
        return [list $t1 $y1]
    }
    set b [expr {$d0 / $u0 - $a * $u0}]
    set u [expr {-$b / (2.0 * $a)}]
    if {$u < $u0 || $u > $u2} {
        return [list $t1 $y1]
    }
    list [expr {$t1 + $u}] [expr {$y1 - $b * $b / (4.0 * $a)}]
}

# Start, end and peak of every complete period between rising crossings
proc wave::cycle_peaks {times values args} {
    set options [Options {-level 0.0 -from {} -to {}} $args]
    set level [dict get $options -level]
    lassign [Range $times [dict get $options -from] [dict get $options -to]] first last

    set result {}
    set start ""
    set t0 [lindex $times $first]
    set y0 [lindex $values $first]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        set y [lindex $values $i]
        if {$y0 < $level && $y >= $level} {
            set edge [expr {$t0 + ($level - $y0) * ($t - $t0) / ($y - $y0)}]
            if {$start ne ""} {
                lappend result [list $start $edge [lindex [Vertex $times $values $best] 1]]
            }
            set start $edge
            set best $i
            set highest $y
        } elseif {$start ne "" && $y > $highest} {
            set best $i
            set highest $y
        }
        set t0 $t
        set y0 $y
    }
    return $result
}

# Mean of the period peaks over the last -cycles periods
proc wave::amplitude {times values args} {
    set options [Options {-level 0.0 -from {} -to {} -cycles 100} $args]
    set cycles [dict get $options -cycles]
    set peaks [cycle_peaks $times $values -level [dict get $options -level] \
        -from [dict get $options -from] -to [dict get $options -to]]
    if {[llength $peaks] < $cycles} {
        error "[Span $options]: [llength $peaks] periods, at least $cycles needed"
    }
    set sum 0.0
    foreach cycle [lrange $peaks end-[expr {$cycles - 1}] end] {
        set sum [expr {$sum + [lindex $cycle 2]}]
    }
    expr {$sum / $cycles}
}

# Frequency, amplitude and drift once the period peaks settle within -tolerance
proc wave::settled {times values args} {
    set options [Options {-level 0.0 -from {} -to {} -cycles 100 -tolerance 0.02 -tail 10} $args]
    set cycles [dict get $options -cycles]
    set tolerance [dict get $options -tolerance]
    set tail [dict get $options -tail]
    set peaks [cycle_peaks $times $values -level [dict get $options -level] \
        -from [dict get $options -from] -to [dict get $options -to]]
    if {[llength $peaks] < max($cycles, $tail)} {
        error "[Span $options]: [llength $peaks] periods, at least [expr {max($cycles, $tail)}] needed"
    }

    # final amplitude
    set sum 0.0
    foreach cycle [lrange $peaks end-[expr {$tail - 1}] end] {
        set sum [expr {$sum + [lindex $cycle 2]}]
    }
    set final [expr {$sum / $tail}]
    if {$final <= 0.0} {
        error "[Span $options]: no oscillation (final peak [format %.3g $final] V)"
    }

    # first period of the settled run
    set first [llength $peaks]
    while {$first > 0 && abs([lindex $peaks $first-1 2] / $final - 1.0) <= $tolerance} {
        incr first -1
    }
    set settled [lrange $peaks $first end]
    if {[llength $settled] < $cycles} {
        error [format "%s: %d periods within %g %% of the final peak of %.1f mV, at least %d needed" \
            [Span $options] [llength $settled] [expr {100 * $tolerance}] [expr {1e3 * $final}] $cycles]
    }

    set start [lindex $settled 0 0]
    set frequency [expr {[llength $settled] / ([lindex $settled end 1] - $start)}]
    set sum 0.0
    foreach cycle [lrange $settled end-[expr {$cycles - 1}] end] {
        set sum [expr {$sum + [lindex $cycle 2]}]
    }
    set edges [concat [lmap cycle $settled {lindex $cycle 0}] [list [lindex $settled end 1]]]
    dict create frequency $frequency amplitude [expr {$sum / $cycles}] \
        start $start end [lindex $settled end 1] cycles [llength $settled] drift [drift $edges]
}

# Mean frequency change from the first to the last quarter of the periods between edges,
# relative and signed
proc wave::drift {edges} {
    set periods [expr {[llength $edges] - 1}]
    if {$periods < 4} {
        error "drift: [expr {max($periods, 0)}] periods, at least 4 needed"
    }
    set previous -Inf
    foreach edge $edges {
        if {![string is double -strict $edge] || $edge <= $previous} {
            error "drift: edge \"$edge\" does not follow [format %.6g $previous]"
        }
        set previous $edge
    }
    set quarter [expr {$periods / 4}]
    set first [expr {$quarter / ([lindex $edges $quarter] - [lindex $edges 0])}]
    set last [expr {$quarter / ([lindex $edges end] - [lindex $edges end-$quarter])}]
    expr {$last / $first - 1.0}
}

# Sample indices that bound a window inside the record
proc wave::Window {times from to} {
    if {![string is double -strict $from] || ![string is double -strict $to]} {
        error "window \"$from\" to \"$to\" is not a pair of times"
    }
    if {$to <= $from} {
        error [format "window from %.3f ns ends at %.3f ns, before it starts" \
            [expr {1e9 * $from}] [expr {1e9 * $to}]]
    }
    if {[llength $times] < 2 || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error [format "record does not hold the window from %.3f to %.3f ns" \
            [expr {1e9 * $from}] [expr {1e9 * $to}]]
    }
    list [index_at $times $from] [index_at $times $to]
}

# Value at time t by linear interpolation, with i the first sample at or after t
proc wave::Interpolate {times values i t} {
    set t1 [lindex $times $i]
    set y1 [lindex $values $i]
    if {$t1 == $t || $i == 0} {
        return $y1
    }
    set t0 [lindex $times $i-1]
    set y0 [lindex $values $i-1]
    expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}
}

# Time average over a window, trapezoidal
proc wave::window_mean {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "window mean: [llength $times] times for [llength $values] values"
    }
    lassign [Window $times $from $to] first last
    set previous_time $from
    set previous [Interpolate $times $values $first $from]
    set sum 0.0
    for {set i $first} {$i < $last} {incr i} {
        set t [lindex $times $i]
        set value [lindex $values $i]
        set sum [expr {$sum + 0.5 * ($value + $previous) * ($t - $previous_time)}]
        set previous_time $t
        set previous $value
    }
    set value [Interpolate $times $values $last $to]
    set sum [expr {$sum + 0.5 * ($value + $previous) * ($to - $previous_time)}]
    expr {$sum / ($to - $from)}
}

# Least value of several signals over a window
proc wave::window_min {times signals from to} {
    if {[llength $signals] == 0} {
        error "window minimum: no signal"
    }
    lassign [Window $times $from $to] first last
    set least Inf
    foreach values $signals {
        if {[llength $values] != [llength $times]} {
            error "window minimum: [llength $times] times for [llength $values] values"
        }
        set least [tcl::mathfunc::min $least {*}[lrange $values $first $last-1] \
            [Interpolate $times $values $first $from] [Interpolate $times $values $last $to]]
    }
    return $least
}

# Time of the first peak of |y| above a threshold after t0
proc wave::first_peak {times values t0 threshold} {
    set count [llength $times]
    set i [index_at $times $t0]
    while {$i < $count && abs([lindex $values $i]) <= $threshold} {
        incr i
    }
    if {$i >= $count} {
        error [format "no peak above %.1f mV after %.3f ns" [expr {1e3 * $threshold}] [expr {1e9 * $t0}]]
    }
    while {$i + 1 < $count && abs([lindex $values $i+1]) >= abs([lindex $values $i])} {
        incr i
    }
    if {$i + 1 >= $count} {
        error "signal still rising at the end of the record"
    }
    set magnitudes [lmap value [lrange $values $i-1 $i+1] {expr {abs($value)}}]
    lindex [Vertex [lrange $times $i-1 $i+1] $magnitudes 1] 0
}

# Amplitude of the tone at frequency f, fitting offset, slope, cosine and sine
proc wave::tone {times values frequency} {
    set fit [tone_fit $times $values $frequency]
    expr {hypot([dict get $fit cosine], [dict get $fit sine])}
}

# Offset, slope, cosine and sine at frequency f by least squares, with the middle and half
# length of the record that the slope and phase refer to
proc wave::tone_fit {times values frequency} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "tone fit: $count times against [llength $values] values"
    }
    if {$count < 8} {
        error "tone fit: $count samples, at least 8 needed"
    }
    set begin [lindex $times 0]
    set end [lindex $times end]
    if {($end - $begin) * $frequency < 1.0} {
        error [format "tone fit: record of %.3f ns is shorter than one period at %.4g Hz" \
            [expr {1e9 * ($end - $begin)}] $frequency]
    }

    # normal equations on a slope scaled to +-1
    set middle [expr {($begin + $end) / 2.0}]
    set half [expr {($end - $begin) / 2.0}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set normal [lrepeat 4 [lrepeat 4 0.0]]
    set right [lrepeat 4 0.0]
    foreach t $times y $values {
        set basis [list 1.0 [expr {($t - $middle) / $half}] \
            [expr {cos($omega * ($t - $middle))}] [expr {sin($omega * ($t - $middle))}]]
        for {set r 0} {$r < 4} {incr r} {
            set br [lindex $basis $r]
            lset right $r [expr {[lindex $right $r] + $br * $y}]
            for {set c 0} {$c < 4} {incr c} {
                lset normal $r $c [expr {[lindex $normal $r $c] + $br * [lindex $basis $c]}]
            }
        }
    }
    set solution [math::linearalgebra::solvePGauss $normal $right]
    lassign $solution offset slope cosine sine
    dict create offset $offset slope $slope cosine $cosine sine $sine middle $middle half $half
}

# Value of a tone fit at time t
proc wave::tone_value {fit frequency t} {
    dict with fit {
        set phase [expr {2.0 * acos(-1) * $frequency * ($t - $middle)}]
        expr {$offset + $slope * ($t - $middle) / $half + $cosine * cos($phase) + $sine * sin($phase)}
    }
}

# Spur in dBc from the peak frequency deviation at the ripple frequency
proc wave::spur_dbc {deviation ripple} {
    if {$deviation <= 0.0} {
        error "frequency deviation $deviation Hz has no level in dB"
    }
    expr {20.0 * log10($deviation / (2.0 * $ripple))}
}

# Input periods per output period over -cycles output periods, from rising edges
proc wave::divide_ratio {times input output args} {
    set options [Options {-input_level 0.0 -output_level {} -from {} -to {} -cycles 16} $args]
    set cycles [dict get $options -cycles]
    if {[dict get $options -output_level] eq ""} {
        error "divide ratio needs -output_level"
    }
    set from [dict get $options -from]
    set to [dict get $options -to]
    set outputs [crossings $times $output -level [dict get $options -output_level] -from $from -to $to]
    if {[llength $outputs] < $cycles + 1} {
        error "[Span $options]: [expr {max([llength $outputs] - 1, 0)}] output periods, $cycles needed"
    }
    set first [lindex $outputs 0]
    set last [lindex $outputs $cycles]
    # input crossings from the whole record, so that an output edge near -from still has one before it
    set inputs [crossings $times $input -level [dict get $options -input_level]]
    expr {([Phase $inputs $last] - [Phase $inputs $first]) / double($cycles)}
}

# Input period count at time t, interpolated between rising crossings
proc wave::Phase {edges t} {
    set k [expr {[index_at $edges $t] - 1}]
    if {$k < 0 || $k + 1 >= [llength $edges]} {
        error [format "no input period around %.3f ns" [expr {1e9 * $t}]]
    }
    set before [lindex $edges $k]
    expr {$k + ($t - $before) / ([lindex $edges $k+1] - $before)}
}

# Windows of a sequencer log (gate_start, gate_end, rst_n and valid lines), times in seconds, of
# which there must be at least least (what names them). A run can end inside a further window,
# which is left out.
proc wave::read_sequencer_log {path least what} {
    set text [read_text $path]
    set sizes {gate_start 3 gate_end 4 rst_n 3 valid 3}
    set modes {0 low 1 high low low high high}
    set windows {}
    set open {}
    set line 0
    foreach row [split $text \n] {
        incr line
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] == 0} {
            continue
        }
        set kind [lindex $fields 0]
        if {![dict exists $sizes $kind] || [llength $fields] != [dict get $sizes $kind]
                || ![is_number [lindex $fields 1]]} {
            error "$path: line $line: cannot read \"$row\""
        }
        set time [expr {1e-9 * [lindex $fields 1]}]
        set flag [lindex $fields 2]
        switch -- $kind {
            rst_n - valid {
                if {$flag ni {0 1}} {
                    error "$path: line $line: cannot read \"$row\""
                }
                if {$kind eq "valid" && $flag} {
                    error "$path: line $line: count overflow"
                }
                continue
            }
        }
        if {![dict exists $modes $flag]} {
            error "$path: line $line: unknown mode \"$flag\""
        }
        set mode [dict get $modes $flag]
        if {$kind eq "gate_start"} {
            if {$open ne {}} {
                error "$path: line $line: gate_start inside an open window"
            }
            set open [list $time $mode]
            continue
        }
        set count [lindex $fields 3]
        if {![string is digit -strict $count]} {
            error "$path: line $line: count \"$count\" is not a whole number"
        }
        if {$open eq {}} {
            error "$path: line $line: gate_end without gate_start"
        }
        lassign $open start opened
        if {$opened ne $mode || $time <= $start} {
            error "$path: line $line: gate_end does not close the $opened window opened at [expr {1e9 * $start}] ns"
        }
        lappend windows [dict create start $start end $time mode $mode count [scan $count %lld]]
        set open {}
    }

    if {[llength $windows] < $least} {
        set state [expr {$open ne {} ? "and one without gate_end" : "only"}]
        error "$path: [llength $windows] complete windows $state, expected $what"
    }
    return $windows
}


# Expected count, f(fout) times the gate, or the edge count below two edges
proc wave::expected_count {edges start end} {
    set inside [lrange $edges [index_at $edges $start] [index_at $edges $end]-1]
    set count [llength $inside]
    if {$count < 2} {
        return $count
    }
    set frequency [expr {($count - 1) / ([lindex $inside end] - [lindex $inside 0])}]
    expr {$frequency * ($end - $start)}
}

# Worst |reported - expected| over windows of {start end reported}
proc wave::count_error {edges windows} {
    if {[llength $windows] == 0} {
        error "count error: no window"
    }
    set worst 0.0
    foreach window $windows {
        if {[llength $window] != 3} {
            error "count error: window \"$window\" is not {start end reported}"
        }
        lassign $window start end reported
        if {$end <= $start} {
            error "count error: window \"$window\" ends before it starts"
        }
        set worst [expr {max($worst, abs($reported - [expected_count $edges $start $end]))}]
    }
    return $worst
}

# Ratio of the low count to the high count, windows {start end count} with one gate length
proc wave::count_ratio {low high} {
    foreach name {low high} window [list $low $high] {
        if {[llength $window] != 3} {
            error "count ratio: $name window \"$window\" is not {start end count}"
        }
        lassign $window start end count
        if {![string is double -strict $start] || ![string is double -strict $end]
                || $end <= $start} {
            error "count ratio: $name window \"$window\" has no gate"
        }
        if {![string is entier -strict $count] || $count < 0} {
            error "count ratio: $name count \"$count\" is not a whole number"
        }
        if {$count == 0} {
            error "count ratio: $name count is zero"
        }
        set gate($name) [expr {$end - $start}]
        set counts($name) $count
    }

    # One clk cycle in 24 is 4 %, so 0.1 % leaves only the edge times' rounding.
    if {abs($gate(low) / $gate(high) - 1.0) > 1e-3} {
        error [format "count ratio: gates of %.3f ns low and %.3f ns high differ" \
            [expr {1e9 * $gate(low)}] [expr {1e9 * $gate(high)}]]
    }
    expr {double($counts(low)) / $counts(high)}
}

# Time from an event until the period frequency stays within -ppm of its final value
proc wave::settle_time {middles frequencies event args} {
    set options [Options {-ppm 100.0 -tail 100 -to {}} $args]
    set tail [dict get $options -tail]
    set first [index_at $middles $event]
    set last [expr {[llength $middles] - 1}]
    set to [dict get $options -to]
    if {$to ne ""} {
        set last [expr {[index_at $middles $to] - 1}]
    }
    if {$last - $first + 1 < $tail + 1} {
        error "settling: [expr {max($last - $first + 1, 0)}] periods after the event, more than $tail needed"
    }

    set sum 0.0
    foreach frequency [lrange $frequencies $last-[expr {$tail - 1}] $last] {
        set sum [expr {$sum + $frequency}]
    }
    set final [expr {$sum / $tail}]
    set bound [expr {[dict get $options -ppm] * 1e-6}]

    set k $last
    while {$k >= $first && abs([lindex $frequencies $k] / $final - 1.0) <= $bound} {
        incr k -1
    }
    if {$k > $last - $tail} {
        error [format "settling: still outside %g ppm at %.3f ns, inside the last %d periods" \
            [dict get $options -ppm] [expr {1e9 * [lindex $middles $k]}] $tail]
    }
    expr {[lindex $middles $k+1] - $event}
}

# Running mean over span values, with the mean of their times
proc wave::running_mean {times values span} {
    if {![string is integer -strict $span] || $span < 1} {
        error "running mean needs a span of at least 1, not \"$span\""
    }
    if {[llength $times] != [llength $values]} {
        error "running mean: [llength $times] times for [llength $values] values"
    }
    if {[llength $values] < $span} {
        error "running mean: [llength $values] values, at least $span needed"
    }
    set time_sum 0.0
    set value_sum 0.0
    foreach t [lrange $times 0 $span-1] value [lrange $values 0 $span-1] {
        set time_sum [expr {$time_sum + $t}]
        set value_sum [expr {$value_sum + $value}]
    }
    set mean_times [list [expr {$time_sum / $span}]]
    set means [list [expr {$value_sum / $span}]]
    for {set k $span} {$k < [llength $values]} {incr k} {
        set time_sum [expr {$time_sum + [lindex $times $k] - [lindex $times $k-$span]}]
        set value_sum [expr {$value_sum + [lindex $values $k] - [lindex $values $k-$span]}]
        lappend mean_times [expr {$time_sum / $span}]
        lappend means [expr {$value_sum / $span}]
    }
    list $mean_times $means
}

# Pushing, residual and residual share from {vdd f_low f_high} points
proc wave::push_residual {points} {
    set reference {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "push point \"$point\" is not {vdd f_low f_high}"
        }
        lassign $point vdd low high
        if {$low <= 0.0 || $high <= 0.0} {
            error "push point \"$point\" has a frequency that is not positive"
        }
        if {abs($vdd - 1.8) < 1e-6} {
            if {$reference ne ""} {
                error "two push points at 1.80 V"
            }
            set reference $point
        }
    }
    if {$reference eq ""} {
        error "no push point at 1.80 V"
    }
    if {[llength $points] < 2} {
        error "pushing needs at least two supplies"
    }

    lassign $reference vdd low_reference high_reference
    set ratio [expr {$low_reference / $high_reference}]
    set pushing 0.0
    set residual 0.0
    foreach point $points {
        lassign $point vdd low high
        set pushing [expr {max($pushing, abs($low - $low_reference) / $low_reference)}]
        set residual [expr {max($residual, abs($low - $ratio * $high) / $low)}]
    }
    dict create pushing_ppm [expr {1e6 * $pushing}] residual_ppm [expr {1e6 * $residual}] \
        residual_share [expr {$residual / max($pushing / 4.0, 50e-6)}]
}

# Leeson phase noise in dBc/Hz from the tank noise current density
proc wave::leeson {noise rp f0 q offset amplitude} {
    foreach {name value} [list noise $noise rp $rp f0 $f0 q $q offset $offset amplitude $amplitude] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "leeson: $name must be a positive number, not \"$value\""
        }
    }
    # Half of the noise power goes to phase: L = (S_v / 2) / (A^2 / 2).
    set gain [expr {$f0 / (2.0 * $q * $offset)}]
    expr {10.0 * log10($noise * $rp * $rp * $gain * $gain / ($amplitude * $amplitude))}
}

# Phase noise in dBc/Hz from a supply's noise density (V/sqrt(Hz)) through the oscillator's
# frequency slope against that supply (Hz/V), narrowband FM at one offset
proc wave::supply_fm {slope noise offset} {
    if {![string is double -strict $slope] || $slope == 0.0} {
        error "supply FM: slope must be a non-zero number, not \"$slope\""
    }
    foreach {name value} [list noise $noise offset $offset] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "supply FM: $name must be a positive number, not \"$value\""
        }
    }
    # S_phi = (K v_n / fm)^2, and L is half of it.
    expr {20.0 * log10(abs($slope) * $noise / (sqrt(2.0) * $offset))}
}

# Sum of two phase-noise figures in dBc/Hz
proc wave::add_dbc {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            error "add dBc: \"$value\" is not a number"
        }
    }
    expr {10.0 * log10(pow(10.0, $first / 10.0) + pow(10.0, $second / 10.0))}
}

# Relative frequency error of one count of the divided output over a gate
proc wave::count_quantisation {frequency divide gate} {
    foreach {name value} [list frequency $frequency divide $divide gate $gate] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "count quantisation: $name must be a positive number, not \"$value\""
        }
    }
    expr {$divide / ($frequency * $gate)}
}

# Relative frequency deviation over a gate from white frequency noise, given by the phase
# noise at one offset in its 1/f^2 region
proc wave::white_fm_deviation {noise_dbc offset frequency gate} {
    if {![string is double -strict $noise_dbc] || $noise_dbc >= 0.0} {
        error "white FM deviation: phase noise must be a negative number of dBc/Hz, not \"$noise_dbc\""
    }
    foreach {name value} [list offset $offset frequency $frequency gate $gate] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "white FM deviation: $name must be a positive number, not \"$value\""
        }
    }
    # S_y = 2 (fm / f0)^2 L(fm) is flat, and its mean over a gate T has the variance S_y / 2T,
    # the Allan variance of white FM.
    expr {$offset / $frequency * sqrt(pow(10.0, $noise_dbc / 10.0) / $gate)}
}

# Mode of an oscillation frequency
proc wave::mode {frequency} {
    variable mode_split
    expr {$frequency < $mode_split ? "low" : "high"}
}

# Run folder from SIGNOFF_DIR
proc wave::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $::env(SIGNOFF_DIR) is not a folder"
    }
    return $::env(SIGNOFF_DIR)
}

# Print one figure as a name = value line
proc wave::figure {name value format} {
    puts "$name = [format $format $value]"
}
