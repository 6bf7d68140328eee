# Reset term held the register gates half open

The first gated register block opened each word's gate on a write to its address or while the synchronised reset was low. In run `/tmp/p1A1` the locked power came out at 23.28 mW against 13.40 mW before the gates, and the clock part did not fall (3.33 mW against 3.28 mW).

The reset synchroniser's first flip-flop takes a constant 1 from a `conb_1` tie cell. The tie cell's output has no Liberty function, so OpenSTA's vectorless propagation gives it the default input duty of 0.5, and the synchronised reset reads as asserted half of the time. Every register gate was then open on half of the edges in the estimate.

The registers reset asynchronously and need no clock in reset, so the gates now open on a write alone. With that change alone (and the start-up blocks still gated, run `/tmp/p1B`) the register block's gates were estimated open on 1/64 of the edges, as the host port's idle inputs give.
