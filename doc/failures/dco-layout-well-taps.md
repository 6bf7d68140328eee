# DCO tail rows too far from their well taps

The first DRC run of the tail and filter (`signoff run` on a private configuration) gave 130 errors "P-diff distance to N-tap must be < 15.0um (LU.3)" in Magic's full rules. The rows were up to 80 um wide inside an n-tap ring, so the middle of each row lay 26 to 40 um from the nearest tap.

The fix puts an n-tap strip with li between every two PMOS rows, joined to the ring at both ends. The rows moved 1.2 um apart for it, and every p-diffusion now lies within about 4 um of a tap.

The same run found two smaller faults. Kit devices placed 0.3 um apart left 0.3 um gaps in their nsdm and lvtn (nsdm.1 needs 0.38 um), which one implant box across each row closes. The met1 that ties a dummy's gate strap to its outer stripe stopped 0.1 um into the strap and left a 0.1 um notch (met1.1), so the tie now runs over the strap's whole height.
