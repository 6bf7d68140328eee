# Block figures measured by the model bench (block benches at tt)
corner = "tt"

[dco]
band = 19

[dco.coarse_hz]
"18" = 3214388571.8565187
"19" = 3203835495.8003926
"20" = 3193276260.651998

[dco.fine_hz]
"0" = 3238155480.6707597
"63" = 3221154181.6139755
"64" = 3220866210.267141
"127" = 3204100738.395351
"128" = 3203813478.189076
"191" = 3187283833.50228
"192" = 3186997284.436566
"255" = 3170703466.9347644

[dco.carry_kicks_ps]
"bit1" = -0.004668950379010299
"bit2" = -0.005925307244663113
"bit3" = 0.0015194234702636175
"bit4" = 0.013674426281058062
"bit5" = 0.013674426281058062
"bit6" = 0.013674426281058062
"bit7" = 0.013674426281058062

[detector]
offset_ps = -0.1275
window_ps = 6.505966222539181e-41
tau_ps = 49.980544394949455
latency_cycles = 1

[noise]
pn_1mhz_dbc = -117.03909168329724
flicker_corner_hz = 827117.3326842033
refbuf_jitter_ps = 0.06346831840523799
divider_jitter_ps = 0.37769725134461435
detector_jitter_ps = 0.11288220372666045
