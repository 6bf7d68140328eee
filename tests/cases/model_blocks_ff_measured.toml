# Block figures measured by the model bench (block benches at ff)
corner = "ff"

[dco]
band = 19

[dco.coarse_hz]
"18" = 3210117267.0839777
"19" = 3201467176.4098253
"20" = 3193005505.8708935

[dco.fine_hz]
"0" = 3235360813.395877
"63" = 3217912442.641613
"64" = 3217608136.752348
"127" = 3200423542.9558764
"128" = 3200124864.9247336
"191" = 3183204048.0860543
"192" = 3182910997.913034
"255" = 3166253958.032147

[dco.carry_kicks_ps]
"bit1" = -0.006831079130375593
"bit2" = -0.010206453975176008
"bit3" = 0.02346701801105346
"bit4" = 0.04558822976317022
"bit5" = 0.04558822976317022
"bit6" = 0.04558822976317022
"bit7" = 0.04558822976317022

[detector]
offset_ps = -0.041999999999999996
window_ps = 4.512561839349661e-53
tau_ps = 39.21021274541167
latency_cycles = 1

[noise]
pn_1mhz_dbc = -114.64969113731217
flicker_corner_hz = 1280110.2164068974
refbuf_jitter_ps = 0.03159097541059698
divider_jitter_ps = 0.3685312911321042
detector_jitter_ps = 0.07153739441778974
