kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 70
res = "high"
cap = "high"

[[spec]]
name = "gain_2fc"
about = "Charge gain at 2 fC, every corner"
figure = "pulse.gain_mv_fc"
min = 80
max = 160
unit = "mV/fC"
at = {q = 2e-15, leak = 0}

[[spec]]
name = "model_peak"
about = "Model peak at 4 fC against the transistors"
figure = "model.peak_err_pct"
max = 10
unit = "%"
