# small configuration for the datasheet table's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "gain"
figure = "blocks.gain_db"
min = 50
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "noise"
figure = "blocks.noise_ps"
max = 12
unit = "ps"
about = "largest |jitter| of the codes"

[[spec]]
name = "bandwidth"
figure = "blocks.bandwidth_mhz"
min = 1.45
max = 1.55
unit = "MHz"
about = "unity-gain frequency at typical"
corners = ["typical"]
reason = "a test row at one corner"

[[spec]]
name = "steps"
figure = "pump.dnl_lsb"
max = 0.5
unit = "LSB"
about = "dnl under mismatch"
samples = 3
