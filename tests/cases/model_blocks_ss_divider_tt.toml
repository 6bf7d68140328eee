# Block figures measured by the model bench at ss, with the divider jitter replaced by 0.378 ps (its tt figure)
corner = "ss"

[dco]
band = 16

[dco.coarse_hz]
"15" = 3209175787.748176
"16" = 3195376575.217753
"17" = 3182409524.6778927
"19" = 3156720064.449345

[dco.fine_hz]
"0" = 3229529494.1681147
"63" = 3212509130.0363603
"64" = 3212242315.3489437
"127" = 3195451975.4911966
"128" = 3195187612.141803
"191" = 3178627296.5580635
"192" = 3178365384.546692
"255" = 3162035093.23696

[dco.carry_kicks_ps]
"bit1" = -0.0015066028665269048
"bit2" = 0.004369006870726842
"bit3" = -0.005708229160630135
"bit4" = 0.004222804719087653
"bit5" = 0.004222804719087653
"bit6" = 0.004222804719087653
"bit7" = 0.004222804719087653

[detector]
offset_ps = -0.1255
window_ps = 1.2402579304074116e-31
tau_ps = 62.946307221303584
latency_cycles = 1

[noise]
pn_1mhz_dbc = -117.4923888197224
flicker_corner_hz = 496052.0670911192
refbuf_jitter_ps = 0.11656210917165354
divider_jitter_ps = 0.378
detector_jitter_ps = 0.21928445111374428
