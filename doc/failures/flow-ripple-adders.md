# Ripple adders in the flow's synthesis

The first run of the logic through OpenROAD-flow-scripts left a worst setup slack of -9.8 ns at the slow corner after clock tree synthesis. The worst path ran from `dec` through the filter's integral and proportional sums to `fine_cells`, and most of its cells were the kit's full and half adders, one after another.

The sky130hd platform maps every adder to `sky130_fd_sc_hd__fa` and `ha` cells through its adder map, so each sum is a ripple chain. The flow's configuration now clears `ADDER_MAP_FILE`, and Yosys builds Kogge-Stone carries that ABC maps to plain gates. The same path then missed by 6.2 ns, with 7% more cell area after synthesis (42,448 against 39,544 µm²).

The rest of the miss lies in the filter itself and is not a matter of flow settings. The section Open timing paths of Logic flow lists the paths.
