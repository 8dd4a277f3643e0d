kind = "models"

[[spec]]
name = "gain_hg"
figure = "conv.gain_hg_db"
min = 6
unit = "dB"
about = "conversion gain, high-gain range"

[[spec]]
name = "nyquist_lin"
figure = "stab.nyquist_lin"
min = 0.2
unit = "1"
about = "the same in the linearity range"

[[spec]]
name = "gain_hg_stretch"
figure = "conv.gain_hg_db"
min = 9
unit = "dB"
stretch = true
about = "9 dB | stretch"
