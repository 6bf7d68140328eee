# Tail gate filter capacitor on its drain

The tail gate filter's capacitor, a pfet_01v8 of W = L = 5 um and m = 90, was written `xcfilt vbpf vdd vdd vdd`, which puts `vbpf` on its drain and its gate on the supply. The device is then off, and `vbpf` saw only its drain junction: an AC sweep gave 0.21 pF at tt instead of the 20 pF in the comment, so the filter's corner sat near 760 kHz instead of 8 kHz. The fault came to light while the wire estimate of `vbpf` was sized for the drawn core. The fix puts the gate on `vbpf` and source, drain and body on the supply (`xcfilt vdd vbpf vdd vdd`). With `vbpf` near 0.42 V the inverted device holds 16.0 pF at tt and 15.0 pF at ss (1.71 V, `vbpf` at 0.5 V), a corner near 10 kHz. At ss the bias block's flicker in `dco_noise` fell from -128.6 to -140.8 dBc/Hz at 1 MHz and the estimate of the total from -117.7 to -118.1 dBc/Hz (`signoff sim signoff/pll.toml dco_noise --corner ss`, schematic with the wire estimates).
