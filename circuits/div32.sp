* Divide-by-32 TSPC chain

* Hold the clock high in reset: xp2 and xp4 are then off, so a and b are set
* without a fight and the output stage drives q. No stage sees a clock edge at release.
.subckt div32_stage cin rst rst_n p q vdd vss s=1
* clock held high in reset
xni nck cin vss vss sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.12*s} as={0.12*s} pd={0.84*s+0.58} ps={0.84*s+0.58}
xpi nck cin vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xng1 c nck gm vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xng2 gm rst_n vss vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xpg1 c nck vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xpg2 c rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input latch, transparent while c is low
xp1 x1 q vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xp2 a c x1 vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xn3 a q vss vss sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.12*s} as={0.12*s} pd={0.84*s+0.58} ps={0.84*s+0.58}

* precharge and evaluate
xp4 b c vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xn5 b a y vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xn6 y c vss vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}

* output stage
xp7 q b vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*s} l=0.15 ad={0.37*s} as={0.37*s} pd={2.52*s+0.58} ps={2.52*s+0.58}
xn8 q c z vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xn9 z b vss vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}

* preset, a low and b the inverse of p
xnra a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb1 bu rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb2 b p bu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb1 b p bd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb2 bd rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cwc c vss 1f
cwq q vss 1f
.ends

.subckt div32_flop cin d rst rst_n p q vdd vss s=1
* clock held high in reset
xni nck cin vss vss sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.12*s} as={0.12*s} pd={0.84*s+0.58} ps={0.84*s+0.58}
xpi nck cin vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xng1 c nck gm vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xng2 gm rst_n vss vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xpg1 c nck vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xpg2 c rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input latch, transparent while c is low; q takes the inverse of d
xp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xp2 a c x1 vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xn3 a d vss vss sky130_fd_pr__nfet_01v8 w={0.42*s} l=0.15 ad={0.12*s} as={0.12*s} pd={0.84*s+0.58} ps={0.84*s+0.58}

* precharge and evaluate
xp4 b c vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xn5 b a y vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xn6 y c vss vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}

* output stage; its pull-down also waits for a delayed clock, because a flop that keeps
* a 1 would otherwise pull q towards 0 until b has evaluated. c in the stack still opens it
* at once on the falling clock, when b precharges.
xd1 cd1 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2 cd1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3 cd cd1 vss vss sky130_fd_pr__nfet_01v8 w={0.21*s} l=0.15 ad={0.06*s} as={0.06*s} pd={0.42*s+0.58} ps={0.42*s+0.58}
xd4 cd cd1 vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*s} l=0.15 ad={0.12*s} as={0.12*s} pd={0.84*s+0.58} ps={0.84*s+0.58}
xp7 q b vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*s} l=0.15 ad={0.37*s} as={0.37*s} pd={2.52*s+0.58} ps={2.52*s+0.58}
xn8 q c zd vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xn8d zd cd z vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}
xn9 z b vss vss sky130_fd_pr__nfet_01v8 w={0.84*s} l=0.15 ad={0.24*s} as={0.24*s} pd={1.68*s+0.58} ps={1.68*s+0.58}

* preset, a low and b the inverse of p
xnra a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb1 bu rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb2 b p bu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb1 b p bd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb2 bd rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cwc c vss 1f
cwq q vss 1f
.ends

.subckt div32 clk rst_n preset4 preset3 preset2 preset1 preset0 div vdd vss
* reset inverse
xnr rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ripple chain; stage 0 at 4x, because its edge reaches div
x0 clk rst rst_n preset0 q0 vdd vss div32_stage s=4
x1 q0 rst rst_n preset1 q1 vdd vss div32_stage s=1
x2 q1 rst rst_n preset2 q2 vdd vss div32_stage s=1
x3 q2 rst rst_n preset3 q3 vdd vss div32_stage s=1
x4 q3 rst rst_n preset4 q4 vdd vss div32_stage s=1

* retiming, q4 on q1 and then on q0, so that only stage 0 and xr0 set the edge
* Each flop inverts, so r1 is preset to the inverse of preset4 and r0 to preset4.
xnp p4n preset4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp p4n preset4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1 q1 q4 rst rst_n p4n r1 vdd vss div32_flop s=2
xr0 q0 r1 rst rst_n preset4 r0 vdd vss div32_flop s=4

* output buffer
xno1 qb r0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpo1 qb r0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xno2 div qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo2 div qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwdiv div vss 2f
.ends
