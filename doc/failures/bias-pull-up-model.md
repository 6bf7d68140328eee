# Long pull-up failed the model check at ss

The start-up pull-up was one pfet_01v8 of W = 0.42 um, L = 20 um. At ss ngspice aborted the .op with "Fatal: Pclm = -0.00102272 is not positive" in that device's model bin. The pull-up is now four devices of L = 4 um in series, which pass the check at tt, ss and ff.
