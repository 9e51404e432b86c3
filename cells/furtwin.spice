* furtwin: core, transformer, divider chain with its dummy, and the output buffer
.subckt furtwin iref en code0 code1 code2 mode fout vdd vdiv vss b=0 vn=0 tn=0

xcore pp pn sp sn iref en code0 code1 code2 mode div_bias vdd vss core
xtr pp pn sp sn transformer b={b} vn={vn} tn={tn}

* divider on the primary, its dummy on the secondary with the same load
xbias div_bias cmlb vdiv vss cml_bias
xdiv pp pn fdiv cmlb vdiv vss divider
xdummy sp sn dummyp dummyn cmlb vdiv vss cml_divider
xdummyload dummyp dummyn loadp loadn cmlb vdiv vss cml_divider

xbuf fdiv fout vdiv vss output_buffer

* estimated: fdiv route to the buffer
cwfdiv fdiv vss 10f
.ends furtwin
