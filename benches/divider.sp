* divider chain, dummy first stage and output buffer

.include cells/cml_bias.spice
.include cells/cml_divider.spice
.include cells/cml_to_cmos.spice
.include cells/tspc_divider.spice
.include cells/output_buffer.spice
.include cells/divider.spice

* supply, step source for the vdiv sensitivity, one sense per load
vsupply vdiv_src 0 {vdiv}
vstep vdiv vdiv_src 0
vchain vdiv chain_rail 0
vdummy vdiv dummy_rail 0
vload vdiv load_rail 0
vbuffer vdiv buffer_rail 0

* divider leg of the tail mirror, 50 uA with 1 Mohm
isink ibias 0 50u
rsink ibias 0 1meg
xbias ibias bias dummy_rail 0 cml_bias

* tank generator, common mode 1.0 V
* The second term gives the 1.2 GHz tone for the capacitance runs and the
* burst for the dead-tank run.
vburst burst 0 0
vsinep sinep 0 dc 1.0 sin(1.0 0.125 1.1g 0 0)
vsinen sinen 0 dc 1.0 sin(1.0 -0.125 1.1g 0 0)
bburstp genp sinep v = v(burst) * 0.6 * sin(2 * pi * 1.2e9 * time) * (time < 120e-9 ? 1 : exp(-(time - 120e-9) * 3e8))
bburstn genn sinen v = -v(burst) * 0.6 * sin(2 * pi * 1.2e9 * time) * (time < 120e-9 ? 1 : exp(-(time - 120e-9) * 3e8))

* primary coil, 50 ohm and 300 fF per node
rtankp genp pp 50
rtankn genn pn 50
ctankp pp 0 300f
ctankn pn 0 300f
vsensep pp inp 0
vsensen pn inn 0

* secondary coil from the same generator
rcoilp genp sp 50
rcoiln genn sn 50
ccoilp sp 0 300f
ccoiln sn 0 300f

* chain, dummy with a second stage as its load, buffer into 1 pF
xdivider inp inn fout bias chain_rail 0 divider
xdummy sp sn dummyp dummyn bias dummy_rail 0 cml_divider
xdummyload dummyp dummyn loadp loadn bias load_rail 0 cml_divider
xbuffer fout out buffer_rail 0 output_buffer
cout out 0 1p

* The TSPC stages start with fout high. Give the buffer the matching state,
* because at ff_cold Newton fails on it otherwise and the gmin stepping
* that follows drops the CML nodesets.
.nodeset v(xbuffer.a)=0 v(xbuffer.b)=1.6 v(xbuffer.c)=0 v(out)=1.6

.control
set num_threads=1
save v(genp) v(genn) v(vdiv) v(out) v(inp) v(inn) i(vchain) i(vdummy) i(vload) i(vbuffer) i(vsensep) i(vsensen) v(xdivider.d1p) v(xdivider.d1n) v(xdivider.d2p) v(xdivider.d2n)

* input capacitance at 1.2 and 2.4 GHz, nominal and +-20 mV on vdiv
* A 5 mV tone pair is read from a transient. An .ac would use an operating
* point without the TSPC .ic values, which can leave a TSPC latch near
* mid-rail.
alter @vsinep[sin] = [ 1.0 5e-3 2.4e9 0 0 ]
alter @vsinen[sin] = [ 1.0 -5e-3 2.4e9 0 0 ]
alter vburst dc = 8.333e-3
alter vstep dc = 0
tran 2p 6n 0 4p
linearize v(inp) v(inn) i(vsensep) i(vsensen)
let window = time ge 1e-9
let voltage = (v(inp) - v(inn)) * window / mean(window)
let current = (i(vsensep) - i(vsensen)) / 2 * window / mean(window)
let va = 2 * mean(voltage * cos(2 * pi * 1.2e9 * time))
let vb = -2 * mean(voltage * sin(2 * pi * 1.2e9 * time))
let ia = 2 * mean(current * cos(2 * pi * 1.2e9 * time))
let ib = -2 * mean(current * sin(2 * pi * 1.2e9 * time))
let cap = (ib * va - ia * vb) / (va * va + vb * vb) / (2 * pi * 1.2e9) * 1e15
set cap_low_nominal = "$&cap"
let va = 2 * mean(voltage * cos(2 * pi * 2.4e9 * time))
let vb = -2 * mean(voltage * sin(2 * pi * 2.4e9 * time))
let ia = 2 * mean(current * cos(2 * pi * 2.4e9 * time))
let ib = -2 * mean(current * sin(2 * pi * 2.4e9 * time))
let cap = (ib * va - ia * vb) / (va * va + vb * vb) / (2 * pi * 2.4e9) * 1e15
set cap_high_nominal = "$&cap"

alter vstep dc = 0.02
tran 2p 6n 0 4p
linearize v(inp) v(inn) i(vsensep) i(vsensen)
let window = time ge 1e-9
let voltage = (v(inp) - v(inn)) * window / mean(window)
let current = (i(vsensep) - i(vsensen)) / 2 * window / mean(window)
let va = 2 * mean(voltage * cos(2 * pi * 1.2e9 * time))
let vb = -2 * mean(voltage * sin(2 * pi * 1.2e9 * time))
let ia = 2 * mean(current * cos(2 * pi * 1.2e9 * time))
let ib = -2 * mean(current * sin(2 * pi * 1.2e9 * time))
let cap = (ib * va - ia * vb) / (va * va + vb * vb) / (2 * pi * 1.2e9) * 1e15
set cap_low_upper = "$&cap"
let va = 2 * mean(voltage * cos(2 * pi * 2.4e9 * time))
let vb = -2 * mean(voltage * sin(2 * pi * 2.4e9 * time))
let ia = 2 * mean(current * cos(2 * pi * 2.4e9 * time))
let ib = -2 * mean(current * sin(2 * pi * 2.4e9 * time))
let cap = (ib * va - ia * vb) / (va * va + vb * vb) / (2 * pi * 2.4e9) * 1e15
set cap_high_upper = "$&cap"

alter vstep dc = -0.02
tran 2p 6n 0 4p
linearize v(inp) v(inn) i(vsensep) i(vsensen)
let window = time ge 1e-9
let voltage = (v(inp) - v(inn)) * window / mean(window)
let current = (i(vsensep) - i(vsensen)) / 2 * window / mean(window)
let va = 2 * mean(voltage * cos(2 * pi * 1.2e9 * time))
let vb = -2 * mean(voltage * sin(2 * pi * 1.2e9 * time))
let ia = 2 * mean(current * cos(2 * pi * 1.2e9 * time))
let ib = -2 * mean(current * sin(2 * pi * 1.2e9 * time))
let cap = (ib * va - ia * vb) / (va * va + vb * vb) / (2 * pi * 1.2e9) * 1e15
set cap_low_lower = "$&cap"
let va = 2 * mean(voltage * cos(2 * pi * 2.4e9 * time))
let vb = -2 * mean(voltage * sin(2 * pi * 2.4e9 * time))
let ia = 2 * mean(current * cos(2 * pi * 2.4e9 * time))
let ib = -2 * mean(current * sin(2 * pi * 2.4e9 * time))
let cap = (ib * va - ia * vb) / (va * va + vb * vb) / (2 * pi * 2.4e9) * 1e15
set cap_high_lower = "$&cap"
alter vstep dc = 0
alter vburst dc = 0
alter @vsinep[sin] = [ 1.0 0.125 1.1e9 0 0 ]
alter @vsinen[sin] = [ 1.0 -0.125 1.1e9 0 0 ]
let cin_low_ff = $cap_low_nominal
let cin_ff = $cap_high_nominal
let dcin_low_ff_per_v = ($cap_low_upper - $cap_low_lower) / 0.04
let dcin_ff_per_v = ($cap_high_upper - $cap_high_lower) / 0.04
print cin_low_ff cin_ff dcin_low_ff_per_v dcin_ff_per_v

* low band, 1.1 GHz at 0.25 V differential
* The chain's delay settles for about 60 ns after the tone starts. A fout
* edge that drifts across an input edge inside the window adds or drops one
* input count (32.06 at ff_cold_rchigh with nothing lost), so both counts
* start after 60 ns.
tran 5p 570n 0 28p
let level = v(out) / v(vdiv)
meas tran first_low when level=0.5 rise=3
meas tran last_low when level=0.5 rise=19
let rising_in = ((v(genp) - v(genn)) gt 0)
let points = length(rising_in)
let rising_in = (rising_in[1,points-1] - rising_in[0,points-2]) gt 0.5
let later = time[1,points-1]
let div_ratio_low = mean(rising_in * (later ge first_low) * (later lt last_low)) * (points - 1) / 16
print div_ratio_low

* high band, 2.7 GHz at 0.25 V differential, also the power point
alter @vsinep[sin] = [ 1.0 0.125 2.7e9 0 0 ]
alter @vsinen[sin] = [ 1.0 -0.125 2.7e9 0 0 ]
tran 2p 270n 0 11p
let level = v(out) / v(vdiv)
meas tran first_high when level=0.5 rise=6
meas tran last_high when level=0.5 rise=22
let rising_in = ((v(genp) - v(genn)) gt 0)
let points = length(rising_in)
let rising_in = (rising_in[1,points-1] - rising_in[0,points-2]) gt 0.5
let later = time[1,points-1]
let div_ratio_high = mean(rising_in * (later ge first_high) * (later lt last_high)) * (points - 1) / 16
print div_ratio_high
let core_power = v(vdiv) * (i(vchain) + i(vdummy))
let load_power = v(vdiv) * i(vload)
let buffer_power = v(vdiv) * i(vbuffer)
meas tran core_avg avg core_power from=$&first_high to=$&last_high
meas tran load_avg avg load_power from=$&first_high to=$&last_high
meas tran buffer_avg avg buffer_power from=$&first_high to=$&last_high
let p_div_mw = core_avg * 1e3
let p_dummy_load_mw = load_avg * 1e3
let p_buffer_mw = buffer_avg * 1e3
print p_div_mw p_dummy_load_mw p_buffer_mw

* dead from the start for 20 us, inputs at their bias
alter @vsinep[sin] = [ 1.0 0 1.2e9 0 0 ]
alter @vsinen[sin] = [ 1.0 0 1.2e9 0 0 ]
tran 1n 20u 0 2n
let above = v(out) gt (v(vdiv) / 2)
let points = length(above)
let start_edges = mean(abs(above[1,points-1] - above[0,points-2]) gt 0.5) * (points - 1)
print start_edges

* dead tank, 120 ns of 1.2 GHz at 1.2 V differential and a 3.3 ns decay
* The burst is below 1 nV by 190 ns. The second stage can ring on for up to
* 40 ns after the first stops, so the dead window starts at 200 ns and runs
* for 20 us, long enough for leakage to move an unkept TSPC node. The step
* limit is 1 ns. Truncation error keeps the steps small during the burst,
* which gives the same fout edges up to 125 ns as a 50 ps limit, and the
* quiet tail runs at the limit. The edges during the decay depend on the
* step sequence (13 or 16 at ss_cold), because the first stage toggles at
* random while the burst falls through its sensitivity.
alter vburst dc = 1
tran 1n 20.2u 0 1n
let above = v(out) gt (v(vdiv) / 2)
let points = length(above)
let edges = abs(above[1,points-1] - above[0,points-2]) gt 0.5
let later = time[1,points-1]
let live_edges = mean(edges * (later lt 200e-9)) * (points - 1)
let dead_edges = mean(edges * (later ge 200e-9)) * (points - 1)
let first_stage = v(xdivider.d1p) - v(xdivider.d1n)
let second_stage = v(xdivider.d2p) - v(xdivider.d2n)
meas tran first_swing pp first_stage from=200e-9 to=20.2e-6
meas tran second_swing pp second_stage from=200e-9 to=20.2e-6
let dead_first_mv = first_swing * 1e3
let dead_second_mv = second_swing * 1e3
print live_edges dead_edges dead_first_mv dead_second_mv

rusage all
.endc

.end
