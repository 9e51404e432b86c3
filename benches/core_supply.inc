* regulated core supply vreg for benches of single blocks: core_regulator with a core as its load
* at mid code, en high, low mode, each coil held by its 2.8 ohm
* The including deck provides vdd and includes cells/core_regulator.spice and the core's cells.
iregref vdd iregref 50u
rregref vdd iregref 10meg
rregc2 vdd regc2 1k
rregc1 regc1 0 1k
rregc0 regc0 0 1k
xreg iregload vreg vdd 0 core_regulator
xregload regpp regpn regsp regsn iregref vdd regc0 regc1 regc2 0 regdiv iregload vreg 0 core
rregp regpp regpn 2.9
rregs regsp regsn 2.9
rregdiv vdd regdiv 10k

* Operating points by source stepping alone. Gmin stepping can land on a state with the well
* bias's xhigh_po filter resistor hundreds of volts out and the core's mirror dead. Without it,
* the first source step finds the filter node singular, so every node gets 1 Tohm to ground.
.option gminsteps=0 rshunt=1e12
