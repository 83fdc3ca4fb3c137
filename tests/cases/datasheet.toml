# small configuration for tests/test_datasheet.py
kind = "models"
kit = "sky130"

[library]
cells = ["lna_trimdac", "lna_bias", "lna_cascode", "lna_fb"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "lna_cascode"
layout = "build/layout/lna_cascode.gds"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "gain_band"
figure = "trimmed.s21_min_db"
min = 10
unit = "dB"
at = {iref_scale = [0.8, 1.0, 1.2]}

[[spec]]
name = "s11_band"
figure = "trimmed.s11_max_db"
max = -8
unit = "dB"
at = {iref_scale = [0.8, 1.0, 1.2]}

[[spec]]
name = "nf_band"
figure = "trimmed.nf_max_db"
max = 4.5
unit = "dB"
at = {iref_scale = [0.8, 1.0, 1.2]}

[[spec]]
name = "loop_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "dac_monotonic"
figure = "dac.step_min_ua"
min = 0
unit = "uA"
samples = 3

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
