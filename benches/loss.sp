* furtwin loss: mode-selection loss ratio of the passive tank at the running common mode
.include cells/transformer.spice
.include cells/core_regulator.spice
.include cells/core.spice
.include cells/gm_cell.spice
.include cells/mode_gates.spice
.include cells/tail_mirror.spice
.include cells/well_bias.spice
.param modesel=0 vcm=1.1 phase=0

vsup vdd 0 {vdd}

* the gates run from the regulated core supply
.include benches/core_supply.inc
vmode modes 0 {modesel*vdd}
rmode modes mode 200

* coils, leads and both gate sets
xtr tpp tpn tsp tsn transformer
rlpp tpp pp 0.05
rlpn tpn pn 0.05
rlsp tsp sp 0.05
rlsn tsn sn 0.05
xgates pp pn sp sn mode vreg 0 mode_gates

* tank nodes held at the common mode through 10 uH, lossless and above 150 kohm at the modes
vcm cms 0 {vcm}
lcpp cms pp 10u
lcpn cms pn 10u
lcsp cms sp 10u
lcsn cms sn 10u

* 1 mA into each coil, the secondary in phase for the low pattern and in antiphase for the high
iap pn pp dc 0 ac 1m 0
ias sn sp dc 0 ac 1m {phase}

.control
set num_threads=1

* The three frequency pairs are the modes at ss, tt and ff. The common mode runs from the tank's
* DC value on the regulated supply to 100 mV above it, which covers the running values of the
* tank bench in both modes. The worst point is printed.
set lows = ( 1.15g 1.22g 1.29g )
set highs = ( 2.24g 2.39g 2.52g )
op
let cm_dc = (v(regpp) + v(regpn) + v(regsp) + v(regsn))/4
let cm_dc_mv = cm_dc*1e3
echo "loss_cm_dc_mv = $&cm_dc_mv"
let vcms = vector(3)*0.05 + cm_dc
let vcm_0 = vcms[0]
let vcm_1 = vcms[1]
let vcm_2 = vcms[2]
set vcm_list = ( "$&vcm_0" "$&vcm_1" "$&vcm_2" )

* Each analysis opens a new plot, so results are carried in shell variables.
set worst_low = 1e9
set worst_high = 1e9
foreach vcm $vcm_list
  alterparam vcm = $vcm
  foreach k 1 2 3
    set flow = $lows[$k]
    set fhigh = $highs[$k]

    * mode 0: low pattern at f_low, high pattern at f_high
    alterparam modesel = 0
    alterparam phase = 0
    reset
    ac lin 1 $flow $flow
    let gsel = real(1m/(v(pp) - v(pn)))
    set gsel = "$&gsel"
    alterparam phase = 180
    reset
    ac lin 1 $fhigh $fhigh
    let gunsel = real(1m/(v(pp) - v(pn)))
    let ratio = gunsel/$gsel
    if ratio < $worst_low
      set worst_low = "$&ratio"
      let g = $gsel*1e3
      set glow_low = "$&g"
      let g = gunsel*1e3
      set ghigh_low = "$&g"
      set vcm_low = $vcm
    end

    * mode 1: high pattern at f_high, low pattern at f_low
    alterparam modesel = 1
    alterparam phase = 180
    reset
    ac lin 1 $fhigh $fhigh
    let gsel = real(1m/(v(pp) - v(pn)))
    set gsel = "$&gsel"
    alterparam phase = 0
    reset
    ac lin 1 $flow $flow
    let gunsel = real(1m/(v(pp) - v(pn)))
    let ratio = gunsel/$gsel
    if ratio < $worst_high
      set worst_high = "$&ratio"
      let g = gunsel*1e3
      set glow_high = "$&g"
      let g = $gsel*1e3
      set ghigh_high = "$&g"
      set vcm_high = $vcm
    end
  end
end

echo "loss_ratio_low = $worst_low"
echo "loss_g_low_mode0_ms = $glow_low"
echo "loss_g_high_mode0_ms = $ghigh_low"
echo "loss_vcm_mode0_v = $vcm_low"
echo "loss_ratio_high = $worst_high"
echo "loss_g_low_mode1_ms = $glow_high"
echo "loss_g_high_mode1_ms = $ghigh_high"
echo "loss_vcm_mode1_v = $vcm_high"
.endc
.end
