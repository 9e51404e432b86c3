# Describing-function fit of the tank model's blocks from driven sweeps

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval fit {
    variable pi [expr {acos(-1)}]

    # columns of a sweep file, each differential pair as voltage and current
    variable columns {time vp ip vs is idv idm}

    # tanh knee search range (V), and the largest residual that the cell fit and the divider fit
    # may leave, relative to the fundamental current of each sweep. These only catch a fit that
    # went wrong: the bench prints the residuals, and the ratio row judges the model. The
    # divider's input is about 0.5 % of the tank's charge, so a quarter of it is still small.
    variable knee_range {0.02 3.0}
    variable tolerance 0.05
    variable divider_tolerance 0.25

    # Solver tolerances of every Verilog-A tank run, in the netlist because reset drops options
    # set in .control. With the default reltol of 1e-3 the tank reads its high mode about
    # 400 ppm low, and its frequency wanders by tens of ppm.
    variable model_options ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"
}

# Read one sweep file and check its drive against the stated amplitude
proc fit::read_sweep {path frequency amplitude} {
    variable columns
    set data [wave::read_data $path]
    foreach name $columns {
        wave::column $data $name
    }
    if {$frequency <= 0 || $amplitude <= 0} {
        error "$path: frequency and amplitude must be positive"
    }
    set sweep [dict create path $path frequency $frequency amplitude $amplitude]
    foreach name $columns {
        dict set sweep $name [wave::column $data $name]
    }

    # The file must hold at least three periods, and the drive its stated amplitude, so that a
    # slip between a deck and the fit cannot pass.
    set times [dict get $sweep time]
    if {[lindex $times end] - [lindex $times 0] < 3.0 / $frequency} {
        error "$path: [format %.3g [expr {[lindex $times end] - [lindex $times 0]}]] s recorded, at least three periods needed"
    }
    foreach side {vp vs} {
        lassign [fundamental $times [dict get $sweep $side] $frequency] inphase quadrature
        set measured [expr {hypot($inphase, $quadrature)}]
        if {abs($measured / $amplitude - 1.0) > 0.01} {
            error [format "%s: %s swings %.4f V, not the stated %.4f V" $path $side $measured $amplitude]
        }
    }
    return $sweep
}

# In-phase and quadrature fundamental (sin and cos parts) over the last whole periods
proc fit::fundamental {times values frequency {periods 2}} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set end [lindex $times end]
    set start [expr {$end - $periods / $frequency}]
    if {$start < [lindex $times 0]} {
        error "fundamental: record shorter than $periods periods"
    }
    set first [wave::index_at $times $start]
    if {$first == 0} {
        incr first
    }

    # trapezoids from the interpolated window start to the last sample
    set t0 [lindex $times $first-1]
    set y0 [lindex $values $first-1]
    set t1 [lindex $times $first]
    set y1 [lindex $values $first]
    set previous_time $start
    set previous_value [expr {$y0 + ($y1 - $y0) * ($start - $t0) / ($t1 - $t0)}]
    set sine 0.0
    set cosine 0.0
    set previous_sine [expr {$previous_value * sin($omega * $start)}]
    set previous_cosine [expr {$previous_value * cos($omega * $start)}]
    foreach t [lrange $times $first end] y [lrange $values $first end] {
        set s [expr {$y * sin($omega * $t)}]
        set c [expr {$y * cos($omega * $t)}]
        set h [expr {$t - $previous_time}]
        set sine [expr {$sine + 0.5 * $h * ($s + $previous_sine)}]
        set cosine [expr {$cosine + 0.5 * $h * ($c + $previous_cosine)}]
        set previous_time $t
        set previous_sine $s
        set previous_cosine $c
    }
    set scale [expr {2.0 * $frequency / $periods}]
    list [expr {$scale * $sine}] [expr {$scale * $cosine}]
}

# Fundamental of the current of a charge q(t): ddt moves sin into cos and cos into -sin
proc fit::charge_fundamental {times charges frequency} {
    variable pi
    lassign [fundamental $times $charges $frequency] inphase quadrature
    set omega [expr {2.0 * $pi * $frequency}]
    list [expr {-$omega * $quadrature}] [expr {$omega * $inphase}]
}

# First-order high pass from the first sample, exact for a piecewise-linear input
proc fit::highpass {times values tau} {
    set result [list 0.0]
    set output 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach t [lrange $times 1 end] x [lrange $values 1 end] {
        set h [expr {$t - $previous_time}]
        set decay [expr {exp(-$h / $tau)}]
        set output [expr {$decay * $output + ($x - $previous_value) * $tau / $h * (1.0 - $decay)}]
        lappend result $output
        set previous_time $t
        set previous_value $x
    }
    return $result
}

# Least squares by the normal equations on columns scaled to unit norm
proc fit::least_squares {rows rhs} {
    set count [llength [lindex $rows 0]]
    set norms [lrepeat $count 0.0]
    foreach row $rows {
        set norms [lmap n $norms x $row {expr {$n + $x * $x}}]
    }
    set norms [lmap n $norms {expr {$n > 0.0 ? sqrt($n) : 1.0}}]

    set normal {}
    for {set i 0} {$i < $count} {incr i} {
        lappend normal [lrepeat [expr {$count + 1}] 0.0]
    }
    foreach row $rows y $rhs {
        set scaled [lmap x $row n $norms {expr {$x / $n}}]
        for {set i 0} {$i < $count} {incr i} {
            set xi [lindex $scaled $i]
            if {$xi == 0.0} {
                continue
            }
            for {set j 0} {$j < $count} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $xi * [lindex $scaled $j]}]
            }
            lset normal $i $count [expr {[lindex $normal $i $count] + $xi * $y}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $normal $i $k]) > abs([lindex $normal $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $normal $pivot $k]) < 1e-12} {
            error "least squares: the fit's terms are not independent (term [expr {$k + 1}])"
        }
        set swap [lindex $normal $k]
        lset normal $k [lindex $normal $pivot]
        lset normal $pivot $swap
        set diagonal [lindex $normal $k $k]
        lset normal $k [lmap x [lindex $normal $k] {expr {$x / $diagonal}}]
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $k} {
                continue
            }
            set factor [lindex $normal $i $k]
            if {$factor == 0.0} {
                continue
            }
            lset normal $i [lmap x [lindex $normal $i] y [lindex $normal $k] {expr {$x - $factor * $y}}]
        }
    }
    lmap row $normal n $norms {expr {[lindex $row end] / $n}}
}

# Fundamentals of the cell terms on one side of one sweep, for one knee voltage
proc fit::cell_terms {sweep side knee tau} {
    set times [dict get $sweep time]
    set frequency [dict get $sweep frequency]
    set v [dict get $sweep v$side]
    set gate [highpass $times $v $tau]
    set damping [dict get $sweep damping]
    set terms {}
    lappend terms [fundamental $times [lmap x $v {expr {-tanh($x / $knee)}}] $frequency]
    lappend terms [fundamental $times [lmap x $gate {expr {-tanh($x / $knee)}}] $frequency]
    lappend terms [fundamental $times $v $frequency]
    lappend terms [charge_fundamental $times $v $frequency]
    lappend terms [charge_fundamental $times [lmap x $v {expr {$x ** 3}}] $frequency]
    lappend terms [charge_fundamental $times [lmap x $v {expr {$x ** 5}}] $frequency]
    lappend terms [lmap part [fundamental $times $v $frequency] {expr {$damping * $part}}]
    return $terms
}

# Relative weight of a sweep in a fit, 1 unless it sets its own
proc fit::Weight {sweep} {
    if {[dict exists $sweep weight]} {
        return [dict get $sweep weight]
    }
    return 1.0
}

# Rows of the cell fit: in-phase and quadrature of each sweep, each scaled by its own
# fundamental current so that every sweep counts alike, times its weight
proc fit::cell_rows {sweeps side knee tau} {
    set rows {}
    set rhs {}
    foreach sweep $sweeps {
        set measured [fundamental [dict get $sweep time] [dict get $sweep i$side] [dict get $sweep frequency]]
        set weight [expr {[Weight $sweep] / hypot([lindex $measured 0], [lindex $measured 1])}]
        set terms [cell_terms $sweep $side $knee $tau]
        foreach part {0 1} {
            lappend rows [lmap term $terms {expr {$weight * [lindex $term $part]}}]
            lappend rhs [expr {$weight * [lindex $measured $part]}]
        }
    }
    list $rows $rhs
}

# Weighted residual of a linear fit, worst row
proc fit::worst_residual {rows rhs coefficients} {
    set worst 0.0
    foreach row $rows y $rhs {
        set model 0.0
        foreach x $row c $coefficients {
            set model [expr {$model + $x * $c}]
        }
        set worst [expr {max($worst, abs($model - $y))}]
    }
    return $worst
}

# Sum of squared residuals for one knee voltage
proc fit::CellCost {sweeps side knee tau} {
    lassign [cell_rows $sweeps $side $knee $tau] rows rhs
    set coefficients [least_squares $rows $rhs]
    set cost 0.0
    foreach row $rows y $rhs {
        set model 0.0
        foreach x $row c $coefficients {
            set model [expr {$model + $x * $c}]
        }
        set cost [expr {$cost + ($model - $y) ** 2}]
    }
    list $cost $coefficients $rows $rhs
}

# A cell must show a negative conductance at its smallest drive in each pattern that falls by a
# tenth or more at its largest, or no tanh can describe it.
proc fit::Limits {sweeps side} {
    set groups [dict create]
    foreach sweep $sweeps {
        set times [dict get $sweep time]
        set frequency [dict get $sweep frequency]
        set current [lindex [fundamental $times [dict get $sweep i$side] $frequency] 0]
        set drive [lindex [fundamental $times [dict get $sweep v$side] $frequency] 0]
        dict lappend groups [dict get $sweep damping] [list [dict get $sweep amplitude] [expr {$current / $drive}]]
    }
    dict for {damping points} $groups {
        set points [lsort -real -index 0 $points]
        lassign [lindex $points 0] small_drive small
        lassign [lindex $points end] large_drive large
        if {$small >= 0.0} {
            error [format "cell %s: conductance %.4g S at %.3f V is not negative" $side $small $small_drive]
        }
        if {$large - $small < 0.1 * abs($small)} {
            error [format "cell %s: conductance %.4g S at %.3f V and %.4g S at %.3f V, the cell does not limit" \
                $side $small $small_drive $large $large_drive]
        }
    }
}

# Fit one gm cell side (p or s): tanh knee by golden section on its logarithm, the rest by
# least squares. Each sweep is a dict from read_sweep with damping 1 where the low-mode damping
# resistors carry the drive (low pattern), else 0.
proc fit::cell {sweeps side tau} {
    variable knee_range
    variable tolerance
    if {$side ni {p s}} {
        error "cell: side must be p or s, not \"$side\""
    }
    if {[llength $sweeps] < 4} {
        error "cell: [llength $sweeps] sweeps, at least 4 needed for 7 terms"
    }
    Limits $sweeps $side

    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    lassign [lmap x $knee_range {expr {log($x)}}] low high
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set cost_a [lindex [CellCost $sweeps $side [expr {exp($a)}] $tau] 0]
    set cost_b [lindex [CellCost $sweeps $side [expr {exp($b)}] $tau] 0]
    for {set k 0} {$k < 40} {incr k} {
        if {$cost_a < $cost_b} {
            set high $b
            set b $a
            set cost_b $cost_a
            set a [expr {$high - $golden * ($high - $low)}]
            set cost_a [lindex [CellCost $sweeps $side [expr {exp($a)}] $tau] 0]
        } else {
            set low $a
            set a $b
            set cost_a $cost_b
            set b [expr {$low + $golden * ($high - $low)}]
            set cost_b [lindex [CellCost $sweeps $side [expr {exp($b)}] $tau] 0]
        }
    }
    set knee [expr {exp(($low + $high) / 2.0)}]

    # A knee at the end of the range means that the cell never saturates over the sweeps.
    lassign $knee_range least most
    if {$knee < 1.05 * $least || $knee > $most / 1.05} {
        error [format "cell %s: tanh knee %.4g V at the end of its range %s V" $side $knee $knee_range]
    }
    lassign [CellCost $sweeps $side $knee $tau] cost coefficients rows rhs
    set worst [worst_residual $rows $rhs $coefficients]
    if {$worst > $tolerance} {
        error [format "cell %s: residual %.3g of a sweep's fundamental, more than %g" $side $worst $tolerance]
    }
    lassign $coefficients ipmos inmos conductance c1 c3 c5 damping
    if {$c1 <= 0.0} {
        error [format "cell %s: capacitance %.4g F is not positive" $side $c1]
    }
    dict create ipmos $ipmos inmos $inmos vsat $knee g $conductance \
        c1 $c1 c3 $c3 c5 $c5 gdamp $damping residual $worst
}

# On-state conductance of a gate set from the same drive with the set off and on
proc fit::gate {own opposite} {
    foreach key {frequency amplitude} {
        if {[dict get $own $key] != [dict get $opposite $key]} {
            error "gate: the two sweeps differ in $key"
        }
    }
    set conductances {}
    foreach side {p s} {
        lassign [fundamental [dict get $own time] [dict get $own i$side] [dict get $own frequency]] off
        lassign [fundamental [dict get $opposite time] [dict get $opposite i$side] [dict get $opposite frequency]] on
        lassign [fundamental [dict get $own time] [dict get $own v$side] [dict get $own frequency]] drive
        lappend conductances [expr {($on - $off) / $drive}]
    }
    lassign $conductances primary secondary
    if {$primary <= 0.0 || $secondary <= 0.0} {
        error [format "gate: on-state conductance %.4g and %.4g S, not positive" $primary $secondary]
    }
    expr {($primary + $secondary) / 2.0}
}

# Divider input (column idv) or its dummy (idm): conductance and a cubic charge
proc fit::divider {sweeps column} {
    variable divider_tolerance
    if {[llength $sweeps] < 2} {
        error "divider: [llength $sweeps] sweeps, at least 2 needed"
    }
    set side [expr {$column eq "idv" ? "vp" : "vs"}]
    set rows {}
    set rhs {}
    foreach sweep $sweeps {
        set times [dict get $sweep time]
        set frequency [dict get $sweep frequency]
        set v [dict get $sweep $side]
        set measured [fundamental $times [dict get $sweep $column] $frequency]
        set weight [expr {[Weight $sweep] / hypot([lindex $measured 0], [lindex $measured 1])}]
        set terms [list [fundamental $times $v $frequency] \
            [charge_fundamental $times $v $frequency] \
            [charge_fundamental $times [lmap x $v {expr {$x ** 3}}] $frequency]]
        foreach part {0 1} {
            lappend rows [lmap term $terms {expr {$weight * [lindex $term $part]}}]
            lappend rhs [expr {$weight * [lindex $measured $part]}]
        }
    }
    set coefficients [least_squares $rows $rhs]
    set worst [worst_residual $rows $rhs $coefficients]
    if {$worst > $divider_tolerance} {
        error [format "divider %s: residual %.3g of a sweep's fundamental, more than %g" $column $worst $divider_tolerance]
    }
    lassign $coefficients conductance d1 d3
    if {$d1 <= 0.0} {
        error [format "divider %s: capacitance %.4g F is not positive" $column $d1]
    }
    dict create g $conductance d1 $d1 d3 $d3 residual $worst
}

# Model card for the Verilog-A tank
proc fit::model_card {name primary secondary gates divider dummy tau} {
    set card ".model $name furtwin_tank tau=[format %.6g $tau]"
    foreach {suffix cell} [list p $primary s $secondary] {
        foreach key {ipmos inmos vsat g c1 c3 c5} {
            append card "\n+ ${key}_$suffix=[format %.9g [dict get $cell $key]]"
        }
    }
    append card "\n+ gdamp=[format %.9g [expr {([dict get $primary gdamp] + [dict get $secondary gdamp]) / 2.0}]]"
    append card "\n+ gon_low=[format %.9g [dict get $gates low]] gon_high=[format %.9g [dict get $gates high]]"
    append card "\n+ gdiv=[format %.9g [dict get $divider g]] d1_div=[format %.9g [dict get $divider d1]] d3_div=[format %.9g [dict get $divider d3]]"
    append card "\n+ gdummy=[format %.9g [dict get $dummy g]] d1_dummy=[format %.9g [dict get $dummy d1]] d3_dummy=[format %.9g [dict get $dummy d3]]"
    return $card
}
