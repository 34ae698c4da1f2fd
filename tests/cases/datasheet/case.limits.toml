kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.3
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "regulation"
about = "Output error through the load step"
figure = "load_step.vout_error_mv"
max = 24
unit = "mV"

[[spec]]
name = "psrr_dc"
about = "PSRR at DC, 1 mA"
figure = "psrr.psrr_dc_db"
min = 45
unit = "dB"

[[spec]]
name = "phase_margin"
about = "Loop phase margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {iload = ["0.2m", "10m"]}

[[spec]]
name = "dropout"
about = "Dropout at 10 mA"
figure = "dropout.dropout_mv"
max = 300
unit = "mV"
corners = ["slow_cold"]
at = {temp = [-40, 105]}
reason = "dropout is specified at the slow corner only"

[[spec]]
name = "dropout_mismatch"
about = "Dropout at 10 mA, every mismatch sample"
figure = "dropout.dropout_mv"
max = 300
unit = "mV"
corners = ["slow_cold"]
at = {temp = [-40, 105]}
samples = 3

[[spec]]
name = "vout_trimmed_low"
about = "Lowest output after trim"
figure = "trim.vout_min"
min = 1.188
unit = "V"
samples = 3
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "vout_trimmed_high"
about = "Highest output after trim"
figure = "trim.vout_max"
max = 1.212
unit = "V"
samples = 3
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "vout_untrimmed"
about = "Untrimmed output, spread reported"
figure = "trim.vout_untrimmed"
unit = "V"
stretch = true
samples = 3
statistic = "3sigma"
corners = ["tt", "slow_cold"]

[[spec]]
name = "model_agreement"
about = "Loop model phase margin against transistors"
figure = "model.pm_error_deg"
max = 5
unit = "deg"

[[spec]]
name = "undershoot"
about = "Undershoot for a 1 to 10 mA step"
figure = "load_step.undershoot_mv"
max = 200
unit = "mV"
stretch = true
