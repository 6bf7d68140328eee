# Extracted fine bank read high through one finger's diffusion resistance

Magic gives the whole tank-side diffusion of a fine cell to one of its 16 fingers: in the first extraction of the drawn core that matched the schematic, one finger of `fcell12` on `tankp` carried as = 49.6 um2 and ps = 494 um, and the other 15 carried none. The kit's model puts each finger's junction behind that finger's own source resistance (nrs = 0.14/w squares), so 42 fF of junction sat behind the resistance of one 0.42 um finger. At 3.3 GHz that hid part of it. An AC sweep of the one cell at 0.75 V, gate low, gave 60.6 fF as Magic wrote it and 65.9 fF with the same totals spread over the 16 fingers, as the schematic spreads them. Over both banks the tank read about 12.7 MHz high at tt: the `dco_drawn` bench gave 3.2746 GHz with every capacitor off on Magic's netlist and 3.2619 GHz on the merged one (`signoff sim signoff/dco_core.toml dco_drawn --corner tt`, extracted, with and without the cell's `extracted` key).

The merged netlist that the benches simulate gives each merged device the mean junction of its fingers, so the diffusion is spread over them as it is drawn and as the schematic has it. With nrs and nrd set to 0, one finger of 49.6 um2 and 16 fingers of 3.1 um2 hold the same junction to 0.1%, which confirms the cause. Magic's own netlist, which `signoff extract` writes, therefore reads the band's top about 0.4% high, and any figure taken from it says so.
