#!/usr/bin/env tclsh
# Suppression bench figures: the winning mode and each mode's early growth at every code

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval suppression {
    # the winner is read over the last 20 ns, and only a tank above 50 mV has one
    variable tail 20e-9
    variable least_swing 0.05

    # The seed is read over the first ns after en, since the unselected mode rings down faster
    # there than in the fit window, while the tails come up.
    variable seed_window {0.2e-9 1.2e-9}
}

# Mean of a projection from time from to the end, over whole cycles where it still rings
proc suppression::offset {times values from} {
    set mean [wave::window_mean $times $values $from [lindex $times end]]
    set rises [wave::crossings $times $values -level $mean -from $from]
    if {[llength $rises] < 2} {
        return $mean
    }
    wave::window_mean $times $values [lindex $rises 0] [lindex $rises end]
}

# Low and high projections of the four tank nodes, each less its mean over the last part of
# the record
# The two drawn cells differ slightly, so a projection carries a DC offset of its own, and a mode
# that rings down below it would stop crossing zero.
proc suppression::projections {times data} {
    variable tail
    foreach name {pp pn sp sn} {
        set $name [wave::column $data $name]
    }
    set from [expr {[lindex $times end] - $tail}]
    set result {}
    foreach pattern {low high} sign {1 -1} {
        set values [lmap a $pp b $pn c $sp d $sn {expr {($a - $b) + $sign * ($c - $d)}}]
        set offset [suppression::offset $times $values $from]
        dict set result $pattern [lmap value $values {expr {$value - $offset}}]
    }
    return $result
}

# Exponential rate (1/s) and starting envelope of one ringing component over a window, at the
# angular frequency given or else the one of its zero crossings there
proc suppression::growth {times values from to {omega {}}} {
    lassign [wave::Window $times $from $to] first last
    if {$last - $first < 16} {
        error [format "growth: %d samples from %.3f to %.3f ns, at least 16 needed" \
            [expr {$last - $first}] [expr {1e9 * $from}] [expr {1e9 * $to}]]
    }

    # Angular frequency from the half periods inside the window. A component that crosses zero
    # less than twice there no longer rings (the conducting gate set can overdamp the unselected
    # mode), and is taken as one half period long. The fit below is exact at any frequency for a
    # pure exponential.
    if {$omega eq ""} {
        set zeros [wave::crossings $times $values -edge both -from $from -to $to]
        if {[llength $zeros] < 2} {
            set half [expr {$to - $from}]
        } else {
            set half [expr {([lindex $zeros end] - [lindex $zeros 0]) / ([llength $zeros] - 1)}]
        }
        set omega [expr {acos(-1) / $half}]
    }

    # slope and trapezoid weight of every sample
    set count [llength $times]
    set samples {}
    for {set i $first} {$i <= $last} {incr i} {
        set before [expr {max($i - 1, 0)}]
        set after [expr {min($i + 1, $count - 1)}]
        set t [lindex $times $i]
        set slope [expr {([lindex $values $after] - [lindex $values $before])
            / ([lindex $times $after] - [lindex $times $before])}]
        set weight [expr {(min([lindex $times $after], $to) - max([lindex $times $before], $from)) / 2.0}]
        lappend samples [list $t [lindex $values $i] $slope $weight]
    }

    # The quadrature part (rate x - x') / omega makes x^2 + y^2 a pure exponential for a damped
    # sine, so the rate is refined from zero until it stops moving.
    set rate 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set sum_w 0.0
        set sum_t 0.0
        set sum_y 0.0
        set sum_tt 0.0
        set sum_ty 0.0
        foreach sample $samples {
            lassign $sample t x slope weight
            set envelope [expr {hypot($x, ($rate * $x - $slope) / $omega)}]
            if {$envelope <= 0.0} {
                error [format "growth: zero envelope at %.3f ns" [expr {1e9 * $t}]]
            }
            set y [expr {log($envelope)}]
            set u [expr {$t - $from}]
            set sum_w [expr {$sum_w + $weight}]
            set sum_t [expr {$sum_t + $weight * $u}]
            set sum_y [expr {$sum_y + $weight * $y}]
            set sum_tt [expr {$sum_tt + $weight * $u * $u}]
            set sum_ty [expr {$sum_ty + $weight * $u * $y}]
        }
        set previous $rate
        set rate [expr {($sum_w * $sum_ty - $sum_t * $sum_y) / ($sum_w * $sum_tt - $sum_t * $sum_t)}]
        if {abs($rate - $previous) <= 1e-6 * $omega} {
            break
        }
    }
    set start [expr {exp(($sum_y - $rate * $sum_t) / $sum_w)}]
    dict create rate $rate start $start frequency [expr {$omega / (2.0 * acos(-1))}]
}

# Mode of the tank over the last part of the record, or none below the least swing
proc suppression::winner {times pp pn} {
    variable tail
    variable least_swing
    set vd [lmap a $pp b $pn {expr {$a - $b}}]
    set from [expr {[lindex $times end] - $tail}]
    set first [wave::index_at $times $from]
    set peak [tcl::mathfunc::max {*}[lmap value [lrange $vd $first end] {expr {abs($value)}}]]
    if {$peak < $least_swing} {
        return [dict create mode none peak $peak]
    }
    set frequency [wave::frequency $times $vd -from $from -cycles 10]
    dict create mode [wave::mode $frequency] peak $peak frequency $frequency
}

proc suppression::usage {} {
    puts stderr "usage: suppression_post.tcl EN_TIME_S FIT_FROM_S FIT_TO_S CODE..."
    exit 2
}

if {[llength $argv] < 4} {
    suppression::usage
}
lassign $argv en_time fit_from fit_to
set codes [lrange $argv 3 end]
foreach value [list $en_time $fit_from $fit_to] {
    if {![string is double -strict $value]} {
        suppression::usage
    }
}
foreach code $codes {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        suppression::usage
    }
}
if {[catch {wave::run_dir} folder]} {
    puts stderr "suppression_post: $folder"
    exit 1
}
set from [expr {$en_time + $fit_from}]
set to [expr {$en_time + $fit_to}]

set problems {}
foreach code $codes {
    foreach selected {low high} unselected {high low} {
        set run "${selected}_c$code"
        if {[catch {
            set data [wave::read_data [file join $folder supp_$run.dat]]
            set times [wave::column $data time]
            set patterns [suppression::projections $times $data]
            set result [suppression::winner $times [wave::column $data pp] [wave::column $data pn]]
            set rising [suppression::growth $times [dict get $patterns $selected] $from $to]
            set falling [suppression::growth $times [dict get $patterns $unselected] $from $to]
            lassign $suppression::seed_window seed_from seed_to
            # A heavily damped unselected mode may cross zero only once in the seed window, so
            # the seed fit takes its ringing frequency from the longer fit window.
            set early [suppression::growth $times [dict get $patterns $unselected] \
                [expr {$en_time + $seed_from}] [expr {$en_time + $seed_to}] \
                [expr {2.0 * acos(-1) * [dict get $falling frequency]}]]
        } message]} {
            lappend problems "$run: $message"
            continue
        }

        # A dead tank or the other mode is a result and prints 0.
        wave::figure win_$run [expr {[dict get $result mode] eq $selected}] %d
        if {[dict get $result mode] eq "none"} {
            puts stderr [format "suppression_post: %s peaks at %.1f mV at the end, no mode wins" \
                $run [expr {1e3 * [dict get $result peak]}]]
        } else {
            wave::figure f_${run}_ghz [expr {1e-9 * [dict get $result frequency]}] %.4f
        }
        wave::figure growth_sel_${run}_per_ns [expr {1e-9 * [dict get $rising rate]}] %.4f
        wave::figure growth_unsel_${run}_per_ns [expr {1e-9 * [dict get $falling rate]}] %.4f

        # The seed is the early envelope taken back to en, and as the projection counts both
        # coils, half of it is one coil's differential swing.
        set seed [expr {0.5 * [dict get $early start] * exp(-[dict get $early rate] * $seed_from)}]
        wave::figure seed_unsel_${run}_mv [expr {1e3 * $seed}] %.3f
    }
}

foreach problem $problems {
    puts stderr "suppression_post: $problem"
}
exit [expr {[llength $problems] > 0}]
