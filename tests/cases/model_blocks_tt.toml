# Block figures from the architecture's budgets at tt, for model runs without the block benches
corner = "tt"

[dco]
band = 16

# mid-scale fine, coarse step 0.45 %
[dco.coarse_hz]
15 = 3214400000.0
16 = 3200000000.0
17 = 3185666000.0

# 312 kHz a fine code, 3.2 GHz at code 128
[dco.fine_hz]
0 = 3239936000.0
127 = 3200312000.0
128 = 3200000000.0
255 = 3160376000.0

[dco.carry_kicks_ps]
"127-128" = 0.0

[detector]
offset_ps = 1.0
window_ps = 0.1
tau_ps = 47.0
latency_cycles = 1

[noise]
pn_1mhz_dbc = -118.0
flicker_corner_hz = 0.0
refbuf_jitter_ps = 0.15
divider_jitter_ps = 0.15
detector_jitter_ps = 0.1
