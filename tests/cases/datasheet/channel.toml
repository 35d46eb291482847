[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.7
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 85

[[bench]]
name = "sequencer"
command = "make sequencer-test"

[[spec]]
name = "gain"
figure = "transfer.gain_mv_per_fc"
min = 17
max = 23
unit = "mV/fC"

[[spec]]
name = "droop"
figure = "droop.droop_mv"
max = 2
unit = "mV"
at = {temp = 85}

[[spec]]
name = "power"
figure = "power.power_mw"
max = 2.5
unit = "mW"
corners = ["typical"]

[[spec]]
name = "cell_match"
figure = "match.cell_difference_mv"
max = 8
unit = "mV"
samples = 3

[[spec]]
name = "enc_stretch"
figure = "noise.enc_electrons"
max = 150
unit = "e-"
stretch = true

[[spec]]
name = "sequencer_reset"
figure = "sequencer.unknown_outputs"
max = 0
corners = ["typical"]

[[spec]]
name = "model_agreement"
figure = "model.agreement_pct"
max = 2
unit = "%"
corners = ["typical"]
