# Fine map fitted by least norm gave the wrong step

The first fit of the fine map put whatever a straight line left at each measured code on the eight bit weights by a least-norm solution. With codes 0, 63, 64, 127, 128, 191, 192 and 255 of a bank with 312 kHz units and extra jumps at bits 6 and 7, the fit spread the jumps over the lower bits and gave a unit step of 255 kHz, which would have cut the model's DCO gain by 18 %. The fit now keeps equal units and adds a jump only on the bits whose carries the codes measure directly (codes c and c+1 across the carry). The same codes now return 312 kHz within the units and the two jumps exactly (`tests/test_model_blocks.py`).
