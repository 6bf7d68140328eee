# Conditional netlist lines broke the kit's parameters

The first jitter decks chose between the edge's drives and the held sources with `.if (mode == 0)` around the source lines. With the kit's model files included, ngspice then stopped on undefined parameters of the kit's capacitors (`Undefined parameter [crdlm4]`), without or with the compatibility mode. The drives are now behavioural sources whose value is chosen by the `hold` parameter (the edge's waveform, or the instant's voltage from `jitter_hold.inc`), so each deck is one netlist in every mode.

In the detector's deck that choice first tested `hold > 0.5`, which also held the drives at zero in the kick runs (mode 3): the latch never evaluated, every balance read 1.8 V on both outputs, and the bench stopped with "the latch is not linear at any sample time". The deck now holds the drives in modes 1 and 2 only (`held`).
