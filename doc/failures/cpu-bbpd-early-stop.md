# Detector run stopped before the div edge

The detector bench now stops each transient once a latch output falls below 10% of the supply, instead of running 1.5 ns past the div edge. The first cut stopped on that condition alone. At ss without mismatch (`python3 benches/bbpd.py --corner ss`), the run at zero shift, where the ref edge leads the div edge by 424 ps, decided on the ref edge and stopped before the div edge came, so the deck's measure of the div edge failed and the run ended with an error.

The stop now needs both conditions, a latch output below 10% of the supply and the div pin above 90%, so every run holds both pin edges and the decision. The zero-shift run still gives the pin delay and both rise times at every corner.
