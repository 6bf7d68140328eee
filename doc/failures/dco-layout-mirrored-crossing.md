# DCO pair shorted the tank when its crossing wires were mirrored

The first LVS run of the drawn pair (`signoff run` on a private configuration, pair and tail only) reported that the ports `tankp` and `tankn` are shorted.

The cause is the mirror copy. The script drew each tank net's tracks on the left half and mirrored them about the axis, but a cross-coupled pair must carry each net across the axis. A mirrored copy keeps its height, so the copy of `tankp`'s gate track lay on `tankn`'s track at the same height, on the same metal, and joined both rails.

The fix draws the wires that cross the axis explicitly. Each net's drain and gate tracks are the mirror images of the other net's at their own heights (drain tracks above and below the source track, one near and one far gate track on each side), so both sides keep the same length and width without sharing a place. Only blocks that stay within their own half, such as the fixed capacitor, are still drawn once and mirrored.
