* furtwin macro: the whole macro with the mode sequencer, a dead window at en low, then low and high
.include cells/furtwin.spice
.include cells/core.spice
.include cells/transformer.spice
.include cells/divider.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice
.include cells/cml_bias.spice
.include cells/cml_divider.spice
.include cells/cml_to_cmos.spice
.include cells/tspc_divider.spice
.include cells/output_buffer.spice

* Windows: the sequencer starts in the high mode at reset and changes mode every 27 clk cycles
* (3 blank, 24 gate). en rises just after the first change, so the first window is dead.
.param fclk=50e6 ten=607.003n
* thermal noise of the 2.8 ohm of each coil at 300 K, held 99.73 ps, seeds the mode changes
* It starts just before en: in the dead window it would only ring the idle tank at a few uV and
* cost half the run in small steps.
.param vn_coil=1.53e-5 tnoise=600.003n

* supplies through 0.2 ohm of package and grid
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2
vdivsup vdivsupply 0 {vdiv}
rdivsup vdivsupply vdiv 0.2
vlogic logic 0 {vdd}

* 50 uA reference, a cascoded source with 10 Mohm of output resistance
iref vdd iref 50u
rref vdd iref 10meg

* en, 100 ps edge through 200 ohm; mid code 4
ven ens 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ens en 200
rc2 vdd code2 1k
rc1 code1 0 1k
rc0 code0 0 1k

xmacro iref en code0 code1 code2 mode fout vdd vdiv 0 furtwin vn={vn_coil} tn={tnoise}

* fout load: pad and wire
cfout fout 0 1p

* bench clock and reset
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {0.5/fclk-100p} {1/fclk})
rclk clk_source clk 50
cclk clk 0 10f
vrst rst_source 0 pwl(0 0 40n 0 40.1n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 10f

* sequencer in Icarus behind one input and one output vector
* Equal thresholds keep the inputs out of the unknown state, because a Verilog posedge fires
* on 0 to x and again on x to 1.
ainputs [clk rst_n fout] [clk_d rst_n_d fin_d] input_adc
.model input_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asequencer [clk_d rst_n_d fin_d] [mode_d valid_d overflow_d
+ low13 low12 low11 low10 low9 low8 low7 low6 low5 low4 low3 low2 low1 low0
+ high13 high12 high11 high10 high9 high8 high7 high6 high5 high4 high3 high2 high1 high0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_cosim.vvp"]
+ delay=100p

* mode through kit buffers on the logic supply
amode [mode_d] [mode_drive] mode_dac
.model mode_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* estimated: output resistance of the driving flop
rmode mode_drive mode_in 1k
xbuffer1 mode_in 0 0 logic logic mode_mid sky130_fd_sc_hd__buf_2
xbuffer2 mode_mid 0 0 logic logic mode sky130_fd_sc_hd__buf_4
* estimated: mode wire to the macro
cmode mode 0 20f

* Operating points by source stepping alone. Gmin stepping can land on a state with the well
* bias's xhigh_po filter resistor hundreds of volts out and the core's mirror dead. Without it,
* the first source step finds the filter node singular, so every node gets 1 Tohm to ground.
.option gminsteps=0 rshunt=1e12

.control
set num_threads=1
option numdgt=12
set wr_singlescale
set wr_vecnames
save v(xmacro.pp) v(xmacro.pn) v(fout) v(mode) i(vsup) i(vdivsup) v(vsupply) v(vdivsupply)
* Steps here are about 8 ps, set by ngspice's error control; the trapezoidal rule then reads the
* high mode about 0.1 % low. The 0.49 to 0.52 of this bench allows it, and the tank bench holds the
* 4 ps step for the precise ratio. The cap of 20 ps lets the dead window go at 20 ps.
tran 5p 1755n 0 20p
let vd = v(xmacro.pp) - v(xmacro.pn)
let fout = v(fout)
let mode = v(mode)
wrdata macro.dat vd fout mode

* macro power in the gate of each live window, both supplies
let pmacro = -(i(vsup)*v(vsupply) + i(vdivsup)*v(vdivsupply))
meas tran plow avg pmacro from=700n to=1140n > /dev/null
meas tran phigh avg pmacro from=1250n to=1680n > /dev/null
let p_low_mw = plow*1e3
let p_high_mw = phigh*1e3
echo "p_low_mw = $&p_low_mw"
echo "p_high_mw = $&p_high_mw"

* the same split by supply, the core and its regulator on vdd and the divider chain on vdiv
let pcore = -i(vsup)*v(vsupply)
meas tran pcore_low avg pcore from=700n to=1140n > /dev/null
meas tran pcore_high avg pcore from=1250n to=1680n > /dev/null
let p_core_low_mw = pcore_low*1e3
let p_core_high_mw = pcore_high*1e3
let p_div_low_mw = p_low_mw - p_core_low_mw
let p_div_high_mw = p_high_mw - p_core_high_mw
echo "p_core_low_mw = $&p_core_low_mw"
echo "p_core_high_mw = $&p_core_high_mw"
echo "p_div_low_mw = $&p_div_low_mw"
echo "p_div_high_mw = $&p_div_high_mw"
rusage totiter traniter trantime
.endc
.end
