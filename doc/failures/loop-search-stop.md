# Loop search runs ended too near divided edge 0

The `loop` bench's two search runs hold one fine code each and give the frequency from 4 ns on and the phase of divided edge 0 against reference edge 0. To save CPU, their stop was moved from 8 to 6 ns. At ff this changed the held fraction by 1/256 and the search's step by 0.01 kHz, and left every other figure as it was (`signoff sim signoff/pll.toml loop --corner ff`, schematic, 2.5 ps step).

## Cause

Divided edge 0 comes about 2.2 ns after the divider's release at 3 ns, plus the divider's delay, which is longest at ss. In the clean-clone sign-off run of 23 December 2026 (commit 02d0d73) the search runs crossed mid-supply at these times:

| Corner | Reference edge 0 (ns) | Divided edge 0 (ns) |
|---|---|---|
| tt | 5.177 | 5.794 |
| ss | 5.221 | 5.974 and 5.981 |
| ff | 5.152 | 5.657 |

A 6 ns stop leaves only about 20 ps after the divided edge at ss. A slower divider would end the run before its edge, and the bench would stop with too few divided edges. The 6 ns runs at tt and ss were stopped before they finished.

## Fix

The search runs end at 6.5 ns, which leaves about 0.5 ns after divided edge 0 at ss. The frequency window is 4 to 6.5 ns.
