* DCO core wire estimates

* Ideal capacitors, so LVS never reads this file: bbpll/spice.py attaches these
* subcircuits to a renamed copy of the core for schematic runs only. Each value
* comes from the area and perimeter capacitances to substrate in the kit's Magic
* technology file (aF/um2 and aF/um: poly 106 and 55, li 37 and 41, met1 26 and 41,
* met2 17.5 and 38, met3 12.4 and 41, met4 8.4 and 37) over the floorplan's stack,
* which is about 165 um tall between the 8 um met4 rails at |x| = 36 to 44 um.

.subckt dco_core_wires tankp tankn ct vbpf fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7
+ fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0 fine3 fine2 fine1 fine0 vss
* fixed capacitor, 172 fingers gated at both ends: poly end, poly, li and met1 straps, 0.14 fF a finger end
cfixp tankp vss 48f
cfixn tankn vss 48f
* tank rail, met4 8 x 165 um: 11 fF of area and 13 fF of edge
crailp tankp vss 24f
crailn tankn vss 24f
* pair drains and the gate strap that crosses to the other side, met2 about 80 x 1 um
cpairp tankp vss 11f
cpairn tankn vss 11f
* fine bank, 255 unit source and drain stripes and their straps to the rail
cfinep tankp vss 16f
cfinen tankn vss 16f
* met4 from the rail to 31 MIM top plates, about 124 um2 and 250 um of edge
cmimp tankp vss 12f
cmimn tankn vss 12f
* side to side where the pair's gate straps cross and the mirrored straps meet at the axis
ccross tankp tankn 4f

* tail drain stripes between the supply's, and the strap to the coil's tap at the top edge
cct ct vss 40f
* tail gate straps of 160 fingers and the run to the filter
cvbpf vbpf vss 30f

* fine lines, met2 from the bottom edge across both halves (about 90 um, 7 fF),
* side coupling in the line bus (about 7 fF) and 32 gate contacts (3 fF)
cfcell14 fcell14 vss 17f
cfcell13 fcell13 vss 17f
cfcell12 fcell12 vss 17f
cfcell11 fcell11 vss 17f
cfcell10 fcell10 vss 17f
cfcell9 fcell9 vss 17f
cfcell8 fcell8 vss 17f
cfcell7 fcell7 vss 17f
cfcell6 fcell6 vss 17f
cfcell5 fcell5 vss 17f
cfcell4 fcell4 vss 17f
cfcell3 fcell3 vss 17f
cfcell2 fcell2 vss 17f
cfcell1 fcell1 vss 17f
cfcell0 fcell0 vss 17f
* low bits, routed as the cells' lines and padded to a cell's gates
cfine3 fine3 vss 17f
cfine2 fine2 vss 17f
cfine1 fine1 vss 17f
cfine0 fine0 vss 17f
.ends

.subckt coarse_bit_wires a b vss units=1
* MIM bottom plate on met3, 3.2 x 3.2 um (0.13 fF of area, 0.52 fF of edge), its
* via stack and met2 to the switch's drain (0.35 fF), neighbours (0.2 fF): 1.2 fF a unit
ca a vss {1.2e-15*units}
cb b vss {1.2e-15*units}
.ends
