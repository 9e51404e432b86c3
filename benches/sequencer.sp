furtwin mode sequencer in d_cosim driving the mode buffers

* Window timing, must match GATE and BLANK of build/logic/sequencer_cosim.vvp
.param fclk=50e6 gate_cycles=24
.param fin_slow=37.5e6 fin_fast=75e6
* fin switches to the fast rate inside the blank ahead of window 3
.param fast_start=1160n slow_pulses=43
.csparam gate_s={gate_cycles/fclk} fin_slow={fin_slow} fin_fast={fin_fast} half_vdd={vdd/2}

Vdd vdd 0 {vdd}

* Bench clock and reset
Vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {0.5/fclk-100p} {1/fclk})
Rclk clk_source clk 50
* estimated: pin and wire loads of the bench inputs
Cclk clk 0 10f
Vrst rst_source 0 pwl(0 0 40n 0 40.1n {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 10f

* fin, two pulse trains in series so that only one runs at a time
Vfin_slow fin_slow_source 0 pulse(0 {vdd} 3.3n 100p 100p {0.5/fin_slow-100p} {1/fin_slow} {slow_pulses})
Vfin_fast fin_source fin_slow_source pulse(0 {vdd} {fast_start} 100p 100p {0.5/fin_fast-100p} {1/fin_fast})
Rfin fin_source fin 50
Cfin fin 0 10f

* Sequencer
* Equal thresholds keep clk out of the unknown state, because a Verilog posedge fires on 0 to x
* and again on x to 1.
ainputs [clk rst_n fin] [clk_d rst_n_d fin_d] input_adc
.model input_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* delay: clk-to-output estimate
asequencer [clk_d rst_n_d fin_d] [mode_d valid_d overflow_d
+ low13 low12 low11 low10 low9 low8 low7 low6 low5 low4 low3 low2 low1 low0
+ high13 high12 high11 high10 high9 high8 high7 high6 high5 high4 high3 high2 high1 high0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_cosim.vvp"]
+ delay=100p

* Mode buffers
amode [mode_d] [mode_drive] mode_dac
.model mode_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* estimated: output resistance of the driving flop
Rmode mode_drive mode_in 1k
Xbuffer1 mode_in 0 0 vdd vdd mode_mid sky130_fd_sc_hd__buf_2
Xbuffer2 mode_mid 0 0 vdd vdd mode sky130_fd_sc_hd__buf_4
* estimated: gates of both mode-gate sets and their wire
Cmode mode 0 500f

* Readout of valid and the counts at 0 and 1 V
aprobe [valid_d overflow_d
+ low13 low12 low11 low10 low9 low8 low7 low6 low5 low4 low3 low2 low1 low0
+ high13 high12 high11 high10 high9 high8 high7 high6 high5 high4 high3 high2 high1 high0]
+ [valid overflow
+ low_13 low_12 low_11 low_10 low_9 low_8 low_7 low_6 low_5 low_4 low_3 low_2 low_1 low_0
+ high_13 high_12 high_11 high_10 high_9 high_8 high_7 high_6 high_5 high_4 high_3 high_2 high_1 high_0]
+ probe_dac
.model probe_dac dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

.control
set num_threads=1
save v(clk) v(mode_in) v(mode) v(valid) v(overflow)
+ v(low_13) v(low_12) v(low_11) v(low_10) v(low_9) v(low_8) v(low_7)
+ v(low_6) v(low_5) v(low_4) v(low_3) v(low_2) v(low_1) v(low_0)
+ v(high_13) v(high_12) v(high_11) v(high_10) v(high_9) v(high_8) v(high_7)
+ v(high_6) v(high_5) v(high_4) v(high_3) v(high_2) v(high_1) v(high_0)

* /proc/uptime gives the wall clock to 10 ms.
set started = `cat /proc/uptime`
tran 100p 2300n 0 200p
set finished = `cat /proc/uptime`
let run_s = $finished - $started
let tran_steps = length(time)
echo "run_s = $&run_s"
echo "tran_steps = $&tran_steps"

* Counts as numbers
let low = 0 * time
let high = 0 * time
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let low = low + 2^$bit * v(low_$bit)
  let high = high + 2^$bit * v(high_$bit)
end

* Windows alternate high and low from reset, and fin is slow in the first pair.
* Each measure starts from -1, so a missing one cannot pass on an old value. The measures print
* nothing, to keep their raw values out of the figures.
let windows = 0
let overflows = 0
let count_error = 0
foreach window 1 2 3 4
  let valid_time = -1
  meas tran valid_time when v(valid)=0.5 rise=$window > /dev/null
  if valid_time > 0
    let windows = windows + 1
    let sample_time = valid_time + 5n
    let low_now = -1
    let high_now = -1
    let overflow_now = -1
    meas tran low_now find low at=$&sample_time > /dev/null
    meas tran high_now find high at=$&sample_time > /dev/null
    meas tran overflow_now find v(overflow) at=$&sample_time > /dev/null
    let overflows = overflows + abs(overflow_now)
    let pair = floor(($window + 1) / 2)
    let expected = gate_s * fin_slow
    if pair > 1
      let expected = gate_s * fin_fast
    end
    if $window - 2 * floor($window / 2)
      echo "count_high_$&pair = $&high_now"
      let error = abs(high_now - expected)
    else
      echo "count_low_$&pair = $&low_now"
      let error = abs(low_now - expected)
    end
    if error > count_error
      let count_error = error
    end
  end
end
echo "windows = $&windows"
if windows < 4
  echo "error: $&windows of 4 windows found"
  quit 1
end
echo "overflows = $&overflows"
echo "count_error = $&count_error"

* Mode edges at the load, the first rise being the reset
let mode_delay_ps = -1
let mode_fall_ps = -1
let mode_rise_ps = -1
meas tran mode_delay_ps trig v(mode_in) val=$&half_vdd fall=1 targ v(mode) val=$&half_vdd fall=1 > /dev/null
let mode_low = 0.2 * 2 * half_vdd
let mode_high = 0.8 * 2 * half_vdd
meas tran mode_fall_ps trig v(mode) val=$&mode_high fall=1 targ v(mode) val=$&mode_low fall=1 > /dev/null
meas tran mode_rise_ps trig v(mode) val=$&mode_low rise=2 targ v(mode) val=$&mode_high rise=2 > /dev/null
if mode_delay_ps < 0 | mode_fall_ps < 0 | mode_rise_ps < 0
  echo "error: mode edge not found at the load"
  quit 1
end
let mode_delay_ps = mode_delay_ps * 1e12
let mode_fall_ps = mode_fall_ps * 1e12
let mode_rise_ps = mode_rise_ps * 1e12
echo "mode_delay_ps = $&mode_delay_ps"
echo "mode_fall_ps = $&mode_fall_ps"
echo "mode_rise_ps = $&mode_rise_ps"
.endc
.end
