# Edge weight on a node held by a resistor

The first reference buffer estimate weighted the buffer's input pin like every other node on the edge, with a charge into it moving the crossing by q over the node's charging current. At tt that gave the 50 Ω source resistor alone about 0.08 ps, more than the whole buffer. The weight assumes that a charge stays on the node until its crossing, which holds while a transistor in saturation drives the node. The pin is held by 50 Ω and a few femtofarads, so a charge decays in about 0.1 ps and barely moves the buffer's edge.

The generator's resistor is now quiet in the benches, since its noise is the reference generator's and not the buffer's, and the pin is held but not weighted. The buffer's first stage still counts through its own output node. The divider's AC-coupled buffer inputs, which a resistor and the coupling capacitors hold, are counted from their settled noise at the operating point over their slope instead (`benches/jitter_sources.py`, `coupled_inputs`).
