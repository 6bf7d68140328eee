# A held noise run took one instant too many

With 112 held instants the divider's `.noise` loop at ss ran 113 times, and the bench stopped on "113 noise rows for 112 instants". ngspice hands a `.csparam` to the control section through its expression parser, and some integers arrive off by about 1e-14: `points` read 112 + 1.4e-14, so `while k < points` took k = 112 as well. Of the integers 1 to 599, 48 arrive above their value and 28 below (a `.csparam` test deck in the kit's HSPICE compatibility mode). The three jitter decks now loop while `k < points - 0.5` and `k < kicks - 0.5`. The bench's count checks of the noise rows, held instants and kick runs stay, since they caught it.
