# Noise bench could not find the segmented filter resistor

The drawn core carries the tail gate filter's 134 um resistor as three segments of 44.67 um in series, which LVS merges. The noise bench looked for one poly resistor with both `vbp` and `vbpf` on it to group its noise with the bias block's, found none in the extraction, and stopped (`the extracted dco_core has no device of xrfilt`, `signoff sim signoff/pll.toml dco_noise --corner ss`, extracted). It now follows the chain of poly resistors from `vbp` to `vbpf` through nodes that nothing else touches, and a broken chain still fails (`tests/test_dco_core_source.py`).
