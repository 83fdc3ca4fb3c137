kind = "analog"
kit = "sky130"

[[spec]]
name = "macro_gain_db"
figure = "macro.gain_2g44_db"
min = 10
unit = "dB"
