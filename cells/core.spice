* core: both gm cells, the mode gates, the tail mirror and the well bias
.subckt core pp pn sp sn iref en code0 code1 code2 mode div_bias vdd vss

xtail iref en code0 code1 code2 tail_p tail_s nbias div_bias vdd vss tail_mirror
xwell nbias vbn vbp vgn vdd vss well_bias
xgp cpp cpn tail_p vbn vbp vgn vdd vss gm_cell
xgs csp csn tail_s vbn vbp vgn vdd vss gm_cell
xgate gpp gpn gsp gsn mode vdd vss mode_gates

* tank leads, estimated: 120 um of 10 um met4 a lead, 0.2 ohm and 40 fF
rlpp pp cpp 0.1
rlpn pn cpn 0.1
rlsp sp csp 0.1
rlsn sn csn 0.1
rgpp cpp gpp 0.1
rgpn cpn gpn 0.1
rgsp csp gsp 0.1
rgsn csn gsn 0.1
cwpp cpp vss 40f
cwpn cpn vss 40f
cwsp csp vss 40f
cwsn csn vss 40f

* tail lines, estimated
cwtp tail_p vss 30f
cwts tail_s vss 30f
.ends core
