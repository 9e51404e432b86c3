* Divider chain, f/32 from the tank to fout

.subckt divider inp inn fout bias vdd vss
xfirst inp inn d1p d1n bias vdd vss cml_divider
xsecond d1p d1n d2p d2n bias vdd vss cml_divider
xconvert d2p d2n c0 vdd vss cml_to_cmos
xtspc1 c0 c1 vdd vss tspc_divider
xtspc2 c1 c2 vdd vss tspc_divider
xtspc3 c2 fout vdd vss tspc_divider
.ends divider
