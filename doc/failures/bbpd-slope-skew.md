# Detector offset from unequal pin edges

The first cut buffered each pin with two small inverters (1/2 um, then 1/2 um) ahead of the comparator. `benches/bbpd_check.py` at tt (schematic, `--span 60e-12 --step 5e-12`) put the 50/50 point at a div-to-ref delay of about +17 ps.

The ref pin rises in 120 ps (kit clkbuf_4 with 20 fF of logic load) and the div pin in 57 ps. The weak first stage let its output slope follow the input slope, so the second stage delayed the ref path about 17 ps more than the div path. A one-cycle run that timed each path from pin to comparator input showed the same 17 ps.

The first stage was widened to 4/12 um, so its output edge no longer depends on the pin's edge, and the second stage was made 0.42/3 um, whose high switching point keeps a slower falling input from adding delay. The path skew fell to 0.9 ps and the sweep's offset to about -0.5 ps.
