* transformer: lumped 1:1 sensor transformer, 3 nH coils, k = 0.6
* b adds a bead's inductance to L1, L2 and M alike, so K must follow it.
* vn is the rms of a seeded thermal-noise voltage in series with each coil, 0 unless a bench sets
* it, and tn the time at which that noise starts.
* It is held for 99.73 ps, flat to within 1 dB up to the high mode. Every hold is a breakpoint, so a
* shorter one costs steps, and the hold stays off the 10 ps grid of the bench edges because ngspice
* stalls on two breakpoints that nearly coincide.
.subckt transformer pp pn sp sn b=0 vn=0 tn=0
l1 pp x1 {3n + b}
r1 x1 y1 2.8
vn1 y1 pn dc 0 trrandom(2 99.73p {tn} {vn} 0)
l2 sp x2 {3n + b}
r2 x2 y2 2.8
vn2 y2 sn dc 0 trrandom(2 99.73p {tn} {vn} 0)

k1 l1 l2 {(1.8n + b)/(3n + b)}
.ends transformer
