#!/usr/bin/env tclsh
# Bead response of the Verilog-A tank from 0.03 to 30 pH, from a fitted model card

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: model_bead.tcl MODEL_CARD OSDI DATA_FILE"
    exit 2
}
lassign [lmap path $argv {file normalize $path}] card osdi output
foreach path [list $card $osdi] {
    if {![file isfile $path]} {
        puts stderr "model_bead: $path is missing, run make model first"
        exit 1
    }
}

# bead values (pH), 0 first as the reference, and the specification's drop for 3 pH
set beads {0 0.03 0.1 0.3 1 3 10 30}
set specified -625.0
set stop 400e-9
set window 300e-9

# the fitted tank's card, one copy a bead
set channel [open $card r]
set text [read $channel]
close $channel
if {![regexp {(?s)\.model tank furtwin_tank(.*?)(?=\n\.model|\Z)} $text -> parameters]} {
    puts stderr "model_bead: $card holds no model tank"
    exit 1
}

# Every bead and mode is its own tank in one run, so that all share one time grid and the
# small beads are not lost in the step control's noise.
set folder [file join [file dirname $output] model_bead]
file delete -force $folder
file mkdir $folder
set deck "* Verilog-A tank, bead response\n.control\npre_osdi $osdi\n.endc
$fit::model_options\nvlow mlow 0 0\nvhigh mhigh 0 1.8"
set vectors {}
set index 0
foreach bead $beads {
    append deck "\n.model tank$index furtwin_tank$parameters\n+ b=${bead}e-12"
    foreach mode {low high} {
        set node $mode$index
        set kick [expr {$mode eq "low" ? "1.8m" : "-1.8m"}]
        append deck "
n$node ${node}pp ${node}pn ${node}sp ${node}sn m$mode tank$index
r${node}a ${node}pp 0 1meg
r${node}b ${node}pn 0 1meg
r${node}c ${node}sp 0 1meg
r${node}d ${node}sn 0 1meg
i${node}p ${node}pn ${node}pp pwl(0 0 1n 0 1.02n 1.8m 1.1n 1.8m 1.12n 0)
i${node}s ${node}sn ${node}sp pwl(0 0 1n 0 1.02n $kick 1.1n $kick 1.12n 0)"
        lappend vectors "${node}=v(${node}pp)-v(${node}pn)"
    }
    incr index
}
append deck "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 4p $stop 0 4p
"
foreach vector $vectors {
    append deck "let $vector\n"
}
append deck "wrdata bead.dat [lmap vector $vectors {lindex [split $vector =] 0}]\n.endc\n.end"
if {[catch {wave::run_deck $folder bead $deck} message]} {
    puts stderr "model_bead: $message"
    exit 1
}

# ratio of each bead against the bead-free tank
set data [wave::read_data [file join $folder bead.dat]]
set times [wave::column $data time]
set from [expr {$stop - $window}]
set index 0
foreach bead $beads {
    foreach mode {low high} {
        if {[catch {wave::frequency $times [wave::column $data $mode$index] -from $from} frequency($mode)]} {
            puts stderr "model_bead: $bead pH, $mode mode: $frequency($mode)"
            exit 1
        }
    }
    set ratio($bead) [expr {$frequency(low) / $frequency(high)}]
    incr index
}

set channel [open $output w]
puts $channel "# bead_ph ratio_change_ppm"
puts [format "%10s %14s %14s %16s" bead_ph change_ppm per_3ph_ppm against_spec_pct]
foreach bead [lrange $beads 1 end] {
    set change [expr {1e6 * ($ratio($bead) / $ratio(0) - 1.0)}]
    set scaled [expr {3.0 * $change / $bead}]
    puts $channel [format "%g %.4f" $bead $change]
    puts [format "%10g %14.3f %14.2f %16.2f" $bead $change $scaled [expr {100.0 * ($scaled / $specified - 1.0)}]]
}
close $channel
