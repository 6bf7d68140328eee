# Start-up device held the reference off

The first cut of `bias` had its start-up transistor pulling the mirror gate `pg` to vss. An .op at tt with en high settled at vref = 0.42 V, 14 uA in xm2 and under 1 uA in xm1, with the start-up still on. The start-up pulled `pg` down to vref, so xm2 had no drain-source voltage and vref never reached the start-up inverter's threshold. The start-up transistor's source now sits on vref, so its current flows through rref and raises vref, and it can't pull `pg` below vref.
