# Band-search top row missed on the first extracted core

The first drawing of the core had 172 fixed-capacitor fingers a side, trimmed for the wire estimates of `circuits/dco_wires.sp` (119 fF a side on the tank). Its extraction carried 315 fF a side: the fixed capacitor's gate straps at both ends of every finger (poly, li and met1, 115 fF a side with its piece of the rails against 48 estimated), the coarse bank's wiring (76 fF against 12) and the fine bank's (50 fF against 16). On the merged extraction, `dco_drawn` gave the top of the band as 3.228 GHz at ff, and the proposed `dco_coarse` put coarse 0 at fine 128 at 3.2275 GHz at tt, below the band search's 3.2833 GHz (`signoff sim signoff/dco_core.toml dco_drawn --corner ff`, and `signoff sim` of `dco_coarse` with `dco_core` as a drawn cell).

The fix trims the fixed capacitor on the extracted core, in two steps: 152 fingers left the ff rows 32.5 and 56 MHz apart, and 148 evened them at 44 and 47 MHz (`signoff sim signoff/pll.toml dco_coarse --corner ff`, extracted). The layout script reads the count from `circuits/dco_core.sp`, so each trim was only a schematic edit and `make layout extract`.
