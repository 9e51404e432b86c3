* core: both gm cells, the mode gates, the tail mirror and the well bias
.subckt core pp pn sp sn iref en code0 code1 code2 mode div_bias ireg vdd vss

xtail iref en code0 code1 code2 tail_p tail_s nbias vcn div_bias ireg vgn vdd vss tail_mirror
xwell nbias vcn vbp vgn vdd vss well_bias
xgp pp pn tail_p vbp vgn vdd vss gm_cell
xgs sp sn tail_s vbp vgn vdd vss gm_cell
xgate pp pn sp sn mode vdd vss mode_gates

.ends core
