# No headroom above xm2 with a pfet_01v8 mirror

With the reference mirror (xp1, xp2) of pfet_01v8 at L = 1 um, the .op at 1.8 V settled with xm2 in triode (`pg` 0.63 V against vref 0.62 V) and nb at the rail, so the reference carried 21 uA through xm2 and 5 uA through xm1. The stack of VSG(xp2), VDS(xm2) and VGS(xm1) needs about 2 V with a 1 V PMOS threshold. The mirror is now pfet_01v8_lvt, whose VSG is about 0.75 V at 25 uA, and xm2 is nfet_01v8_lvt.
