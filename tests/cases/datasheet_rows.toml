# rows of a made-up oscillator
kind = "models"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "ratio_corners"
figure = "tank.ratio"
min = 0.49
max = 0.52
about = "Ratio over corners"

[[spec]]
name = "ratio_mismatch"
figure = "tank.ratio"
min = 0.49
about = "Ratio over mismatch"
samples = 3

[[spec]]
name = "startup"
figure = "tank.t_ns"
max = 100
unit = "ns"
about = "Start-up"

[[spec]]
name = "dead_edges"
figure = "divider.dead_edges"
max = 0
unit = "edges"
about = "Edges with a dead input"
at = {vdiv = 1.62, temp = 70}

[[spec]]
name = "phase_noise"
figure = "noise.pn_dbc"
max = -115
unit = "dBc/Hz"
stretch = true
about = "Phase noise"
