# DCO bank layouts: rule failures and wiring capacitance

The first drawings of `coarse_bank` and `fine_bank` (`layout/banks.py`) matched their subcircuits in LVS but failed signoff's DRC on each bank alone, and the first extraction (`signoff extract`, Magic, capacitance only) showed more wiring capacitance than needed. Each cause and fix is listed below.

| Failure | Cause | Fix |
|---|---|---|
| licon.9 + psdm.5a in the fine bank | The substrate tie between rows lay 0.225 um from the gate contacts of a 2.0 um row pitch, against 0.235 um. | Row pitch 2.1 um. |
| m2.5 and met2.5 (via1 enclosure) | Straps and tracks 0.30 um wide leave 0.075 um beside a via1, and the rule needs 0.085 um on two adjacent edges. | Every met2 that lands on a via1 is 0.32 um wide. |
| met3.4 at the coarse line vias | The line ended 0.06 um past its via2. | The line runs 0.1 um past the via. |
| LU.2 in the coarse bank | The switches sat up to 25 um from the ring, against 15 um. | A substrate tie on each side of the switch column. |
| via.2 after halving the switch straps | Cuts snapped one by one to the 5 nm grid came 0.165 um apart. | The array's origin is snapped, and the pitch is a grid multiple. |

| Wiring | First drawing | Fix | Drawn |
|---|---|---|---|
| Fine bank tank to vss, a side | 33.9 fF | met3 only where each row strap climbs to the rail, not a full met3 rail | 21.5 fF |
| Fine line, largest | 27.1 fF | ties between rows in li only, with met1 where a strap lands | 22.9 fF |
| Coarse bit 4, a to b | 29.2 fF | each switch strap covers only its own half of the fingers | 20.2 fF |

Of the remaining 20.2 fF between a and b of bit 4, about 16 fF belongs to the generator's 15-finger device, as Magic extracts it with no wiring.
