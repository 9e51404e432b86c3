* furtwin: core and its regulator, transformer, divider chain with its dummy, and the output buffer
.subckt furtwin iref en code0 code1 code2 mode fout vdd vdiv vss b=0 vn=0 tn=0

xreg ireg vcore vdd vss core_regulator
xcore pp pn sp sn iref en code0 code1 code2 mode div_bias ireg vcore vss core
xtr tpp tpn tsp tsn transformer b={b} vn={vn} tn={tn}

* tank leads, 0.05 ohm each: the budget for stacked met4 and met5 from the coil to the core
rlpp tpp pp 0.05
rlpn tpn pn 0.05
rlsp tsp sp 0.05
rlsn tsn sn 0.05

* divider on the primary, its dummy on the secondary with the same load
xbias div_bias cmlb vdiv vss cml_bias
xdiv pp pn fdiv cmlb vdiv vss divider
xdummy sp sn dummyp dummyn cmlb vdiv vss cml_divider
xdummyload dummyp dummyn loadp loadn cmlb vdiv vss cml_divider

xbuf fdiv fout vdiv vss output_buffer

* estimated: fdiv route to the buffer
cwfdiv fdiv vss 10f
.ends furtwin
