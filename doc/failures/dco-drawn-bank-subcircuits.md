# Drawn core's banks not found through spice.include

The drawn core's configuration first named `circuits/dco_core.sp` as the cell's schematic and gave the two banks in `spice.include`. Every run then stopped with "the schematic of dco_core has no .subckt coarse_bank, which dco_core uses", in the drawn core's configuration and in a trial of the PLL's with the banks out of its cell list. signoff looks for the subcircuits under a cell in the cell's own schematic files, in other cells and in the kit, and reads `spice.include` only into the simulations.

The cell's `schematic` is now a list of the three files (`circuits/dco_core.sp`, `circuits/coarse_bank.sp` and `circuits/fine_bank.sp`), and the banks are no longer in `spice.include`, where ngspice would have ignored them as second definitions. The blocks around the core (coil, bias, buffers, drivers and the divider's stage) stay in `spice.include`, because the bench's deck only instantiates them. A deck's own `.include` of such a file is read into the deck, so the deck names none.
