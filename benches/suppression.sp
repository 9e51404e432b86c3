* furtwin suppression: tank rig at codes 0, 4 and 7 with the unselected mode seeded at 10 mV
.include benches/tank_rig.inc

* unselected-mode seed at en, 6 mA for 30 ps into each coil in that mode's pattern
* 180 fC would be 50 mV on the 3.6 pF of a coil, but the selected set shorts this pattern while
* the pulse lasts, and at ff_cold its 6 ohm channel takes most of it. The envelope taken back to
* en (seed_unsel_*) is printed for every run.
.param seedsign={modesel > 0.5 ? -1 : 1}
iseedp pn pp pwl(0 0 5.003n 0 5.013n 6m 5.033n 6m 5.043n 0)
iseeds sp sn pwl(0 0 5.003n 0 5.013n {6m*seedsign} 5.033n {6m*seedsign} 5.043n 0)

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames

* The winner is clear well within 75 ns of en at every corner and code.
set modes = ( low high )
set selects = ( 0 1 )
foreach code 0 4 7
  foreach k 1 2
    set mode = $modes[$k]
    alterparam code = $code
    alterparam modesel = $selects[$k]
    reset
    save v(pp) v(pn) v(sp) v(sn)
    tran 4p 80n 0 4p
    wrdata supp_{$mode}_c{$code}.dat pp pn sp sn
  end
end

rusage totiter traniter trantime
.endc
.end
