Design review
=============

The plan of the PLL was reviewed before any circuit was designed, by working
concrete cases through it at the worst corner. The table keeps each fault that
was shown, its severity, the fix that went into the design, and the test or run
that covers it. A run marked pending belongs to later work and stands in the
sign-off pending list until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With about 3 nH, the pair, buffers, coil shunts, wires and banks fill
       only 0.45 to 0.6 pF of the 1.43 pF a side. Filling the rest with MIM
       makes MIM most of the tank, and its ±11.5 % spread moves the band ends
       past 3.12 and 3.28 GHz at ss and ff.
     - High
     - The fixed capacitance is thin-oxide MOS held in inversion. The tank is
       tallied element by element by simulation in the DCO's documentation.
     - ``dco_coarse`` rows band_low and band_high at ss and ff (pending)
   * - 2
     - At ss and 125 °C with coarse code 0, each off unit is held at the supply
       by a fully-on minimum PMOS of a few kilohms and loads the tank through its
       MIM. Thirty-one units halve the loaded Q and the start-up gain falls to
       1.2 to 1.8.
     - High
     - Each off unit is lifted through a kit poly resistor of at least
       100 kΩ in series with its minimum-size bias device.
     - ``dco_noise.startup_gain`` at coarse 0 and 31 at ss (pending)
   * - 3
     - The pair was sized against the coil alone. The coarse switches, the off
       units, both buffer inputs and the pair's own output conductance raise
       the loss 1.5 to 1.7 times, so the start-up gain at ss is below 2.
     - High
     - The pair is sized for a gain of 2.5 at ss against every loss at coarse
       codes 0 and 31.
     - ``dco_noise.startup_gain`` (pending); the loop bench starts the DCO
       at tt
   * - 4
     - The final gear's closed-loop bandwidth, from the exact discrete-time
       loop with one cycle of latency and the detector gain at its own
       steady-state jitter, is 22 to 26 MHz with 10 to 18 dB of peaking.
     - High
     - Bandwidth is defined on the exact discrete-time loop. Gears 0 to 2 use
       Ki/Kp of 1/16 (the first cut's 0.5 rang on transistors), and the final
       gear Kp 0.5 and Ki 1/64.
     - ``model.bandwidth_max_mhz`` at every corner (pending)
   * - 5
     - In the fallback, no final gain meets the lock time from 0.3 % together
       with the jitter and bandwidth rows.
     - High
     - The final gear is chosen for jitter and bandwidth. The fallback gets a
       frequency-aided start.
     - ``model.lock_fallback_us`` and a logic bench case (pending)
   * - 6
     - A band search over 512-cycle windows leaves up to 0.75 % of error, and
       code 0 is never measured, so a DCO too slow there never raises
       ``cal_fail``.
     - High
     - The counter runs over 2048 cycles, the nearer of the last two bands is
       kept, and codes 0 and 31 are measured.
     - Logic bench cases at both ends of the range and a calibration that
       can't succeed (pending)
   * - 7
     - A divider reset to zero puts its first rising edge 16 DCO cycles after
       release, at the detector's wrap point, and loss of lock fires
       repeatedly.
     - High
     - ``div32`` has a 5-bit preset, searched later with the detector's sign.
       The loop bench releases the divider from a preset whose first edge is
       not at the wrap point.
     - ``div32`` bench of the first edge after release; the loop bench at tt
   * - 8
     - Trap integration at a 6 ps step shifts a 3.2 GHz tone by about 4 MHz,
       and the shift follows the step pattern, so a start found on another
       bench puts the loop tens of picoseconds off.
     - High
     - Frequency benches and the loop deck use a fixed 1 ps maximum step. The
       start codes and the integrator's fraction come from open-loop runs of
       the loop's own deck.
     - The loop bench prints ``start_offset_ppm`` and ``lock_error_ps``
   * - 9
     - A run in the final gear over 20 cycles from 8 ps does not settle, and
       small offsets change the model's difference by a third to a half of
       the step.
     - Medium
     - The transistor run starts in gear 2 with the gear controller acting,
       4-cycle averages are compared, and the model copies the logic's
       arithmetic bit for bit.
     - ``loop.lock_error_ps`` at tt; ``loop.model_error_pct`` (pending)
   * - 10
     - The CPU time of the plan's benches was 200 to 450 core-minutes against
       150.
     - Medium
     - The fine bench measures carries and derives steps, each fine bit is one
       multi-finger device, and every bench's CPU time is kept in a table.
     - The README's bench table

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gear 2's limit cycle swings the integrator about the target. If the
       final gear starts at an unlucky point of that swing, Ki of 1/64 cannot
       recover before 16 equal decisions trip loss of lock, and each trip
       costs about 96 cycles.
     - High
     - On entering the final gear, the integrator is loaded with its mean over
       gear 2's last 16 cycles.
     - ``tests/test_filter.py`` handover case over every phase of the
       handover; the model's worst case over handover states and seeds
       (pending)
   * - 2
     - The coverage rows measure the band ends with every fine capacitor on or
       off, but the search measures codes 0 and 31 at mid-scale fine, about
       24 MHz away. A DCO that passes the rows can still raise ``cal_fail``
       inside 3.12 to 3.28 GHz.
     - High
     - The tank is designed so that codes 0 and 31 at mid-scale fine pass
       3.28 and 3.12 GHz by at least two counts at every corner.
     - ``benches/dco_tune.py`` at coarse 0 and 31, fine 128, at tt, ss and
       ff; a row of the project's own, with the band search (pending)
   * - 3
     - The fallback's frequency-aided start times beat periods that grow
       without bound as the found band gets better, up to 50 µs at 0.01 %,
       and no sign change arrives at zero error.
     - High
     - The beat is timed with the fine code offset by a known 0.6 %, so that
       it is always fast and its sign is known. The lock row runs over errors
       from -0.3 % to +0.3 %, zero included.
     - ``model.lock_fallback_us`` over that range (pending)
   * - 4
     - The mid-scale carry of the fine bank switches 255 units, so its
       mismatch is 16 times that of one unit, and the nominal bench passes.
     - High
     - The major carry was run with fixed-seed mismatch on the bank alone. Its
       change is 0.506 fF a side with a sigma of 13.5 %, about 42 kHz on a
       312 kHz step, so three sigma reaches about 436 kHz, over the 400 kHz
       limit. This stays open: the fix is a smaller nominal step (a smaller
       coil or unit), which moves the tank.
     - ``benches/dco_fine_mismatch.py`` (tt, seeds 1 to 10, small-signal);
       listed as open in the sign-off pending list

Review of the first transistor loop
-----------------------------------

The first loop locked at tt on first-cut transistors. Its review read every
netlist, the loop deck, the logic and the lock run's waveforms, and ran the
bit-exact filter model over many starts. The table keeps each fault that it
showed and the fix that went into the design. The figures of each covering run
are in the README's results table and the block documents.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Gears 0 to 2 at Ki/Kp = 1/2 put the integrator's zero on the
       crossover, with about 8° of phase margin. Gear 2 rang ±6 to 8 ps on
       transistors and gear 1 ±100 to 200 ps in the filter model, which
       tripped loss of lock and missed 3 µs in a third of starts.
     - High
     - Ki/Kp of 1/16 in gears 0 to 2 and Kp 0.5, Ki 1/64 in the final gear,
       checked against the model's map of every gear (``doc/model.md``). The
       loop bench prints the peak-to-peak phase of its last 8 cycles beside
       the mean. A loss of lock returns to gear 0 and is called at 31 equal
       decisions, because gear 1 rang on a relock and 16 decisions tripped on
       the DCO's noise at ss and ff. The bandwidth row stays open: with one cycle of latency, a
       gear whose spread is its own limit cycle crosses over near 13 MHz
       whatever its gains.
     - ``loop.lock_error_ps`` and ``lock_swing_ps`` at every corner;
       ``model.lock_gears_us``, ``relock_us``, ``bandwidth_max_mhz``
   * - 12
     - One inv_2 drove every binary fine bit, so bit 7's gate reached
       mid-supply 0.40 ns after bit 0's. At the 127 to 128 carry the DCO's
       edges moved 8 ps against simultaneous switching.
     - High
     - The top four bits are 15 unary cells of 16 units, so no code step
       swaps more than one cell against the low bits. Every line has its own
       inv_2 on an equal load (the low bits' gates are padded), and every
       code bit leaves one register stage of the logic.
     - ``dco_fine.carry_kick_max_ps`` at every corner (a row of the
       project's own, at most 0.3 ps)
   * - 13
     - The coarse step at ss was 0.63 %, because the 3.23 µm MIM unit grows
       17.9 % at the high capacitor corner while the MOS fill does not.
     - High
     - A 2.9 µm unit (3.05 µm still left only 0.56 % at ss).
     - ``dco_coarse`` rows coarse_step, band_low, band_high and band_overlap
       at every corner
   * - 14
     - The detector's threshold was set by its two pin drivers, the
       divider's small output inverter and the reference buffer, whose edge
       rates differ by about 40 ps.
     - High
     - ``div`` reaches the detector through the same kit clkbuf_4 as the
       reference, and each pin carries one clkbuf_2 that drives the logic's
       clock pins. The detector was resized for its mismatch.
     - ``bbpd.offset_ps`` with the real buffers and ``div32`` driving, 20
       mismatch samples at every corner; ``loop.threshold_ps``
   * - 15
     - The model was started at zero detector offset and from a frequency
       measured in another deck.
     - High
     - The closed deck holds ``run`` low for three cycles and the model starts
       from the phase slope measured there, with the threshold measured from
       the deck's own decisions.
     - ``loop.model_error_pct`` at every corner
   * - 16
     - Trap at 1 ps shifts 3.2 GHz by about a third of a fine step, and the
       shift follows the step pattern.
     - Medium
     - The loop bench measures the simulator's frequency noise over one
       reference cycle at the held code and prints it beside a tenth of a
       fine step. Reference edges stay on the 1 ps grid.
     - ``loop.sim_frequency_noise_khz`` at every corner
   * - 17
     - The tank is voltage-limited, so the fixed MOS capacitance depletes
       every cycle and the frequency follows the amplitude and the tail.
     - High
     - The noise bench takes the ISF at the tail node as well as the tank and
       gives the pushing. The bias block's flicker, mirrored into the tail,
       then set the noise at 1 MHz (-92 dBc/Hz at tt), so a 1 MΩ and 20 pF
       filter now sits on the tail's gate.
     - ``dco_noise.pn_1mhz_dbc`` by source at every corner
   * - 18
     - The loop took 17 to 24 CPU-minutes a corner, with six benches still to
       come.
     - Medium
     - The loop bench stays under 20 CPU-minutes a corner and every other
       bench under 15.
     - The README's bench table
   * - 19
     - The benches were Python strings that wrote decks.
     - Medium
     - Each bench is a plain ngspice deck under ``benches/``; its Python sets
       the parameters, runs it and measures.
     - ``benches/*.sp``

Review of the loop at three corners
-----------------------------------

The logic, the model and every block bench ran at tt, ss and ff, and a
clean-clone sign-off met 21 of the 28 binding rows in 189 CPU-minutes. The
review read the benches, the model, the loop deck and the run folders, ran
long-hold fine decks, and ran the model with each gear held alone, with extra
latency and with decimated updates. The table keeps each fault that it showed
and the fix that went into the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The bandwidth row reads 13.0 to 13.5 MHz against 10. In a gear whose
       spread is its own limit cycle the detector gain falls as Kp rises, so
       the crossover is set by the loop's timing (latency, update rate,
       Ki/Kp) and not by Kp. The pending reason named the wrong gear.
     - High
     - No design change yet. The model bench prints every gear's crossover
       at its worst lock-code fraction, and the pending reason names the
       worst gear at each corner. The planned fix (an extra register stage
       in gears 0 to 2, a sub-step proportional path with a dithered
       integrator in the final gear) waits until the rest of the
       specification stands.
     - ``model.bandwidth_max_mhz`` and ``model.bandwidth_gearN_mhz`` at
       every corner; pending
   * - 21
     - The largest fine step was 450 kHz at ff and carries under mismatch
       reached 475 kHz. Each cell line holds 32 gates that couple the tank's
       common mode at twice the frequency onto the line through its inv_2,
       so a cell read 1.14 units in the oscillator and 1.00 on the bank
       alone, whose bench drove a purely differential sine.
     - High
     - Every fine line has a driver with the devices of clkinv_4 (at ff a cell
       carry read 392 kHz with it, 426 kHz with inv_2). The coil went from
       2.5 to 2.25 nH and the fixed capacitor from 610 to 755 units, which
       lowered the step about 10 %. The bank-alone bench drives the tank's
       common mode at twice the frequency. MOS decoupling on the lines was
       tried and dropped, because it left a slow tail on every rising line.
     - ``dco_fine`` rows fine_step_min, fine_step_max,
       fine_carry_mismatch_min and _max, fine_carry_kick at every corner
   * - 22
     - The reference buffer's, divider's and detector's jitter were typed
       in from the budget (0.15, 0.15 and 0.10 ps) at every corner, though
       they feed both jitter rows and the spread of the bandwidth row.
     - Medium
     - The model bench estimates each at its own corner from held
       ``.noise`` along the edge, each node weighted by a measured charge kick,
       and prints every source and the random jitter apart from the limit
       cycle of a noiseless run. The measured divider jitter at ss (0.52 ps)
       held the fallback's lock row open there (42.07 µs), so the divider
       now retimes its edge on its first two stages (0.235 ps at ss, fallback
       8.99 µs; ``doc/attempts/lock_noise.md``).
     - ``model.refbuf_jitter_ps``, ``divider_jitter_ps`` and
       ``detector_jitter_ps`` at every corner
   * - 23
     - The sign-off took 189 CPU-minutes against 150, ``dco_fine`` 47 of
       them, because it ran two chains in every covering band.
     - Medium
     - ``dco_fine`` measures every carry type in the top and bottom
       covering bands and the start band's middle. ``dco_coarse`` runs its 69
       code pairs in one ngspice and fits the settling. ``dco_noise`` uses
       fewer kicks, and ``bbpd`` starts each sample's search near its offset
       and stops each run at the latch's decision. The bank drivers are
       written as the kit cells' devices with their fingers as ``m``, which
       halves the DCO deck's CPU. The frequency decks run at a 2 ps
       maximum step with cubic tank crossings, and the sign-off runs
       four simulations at once. Where the figures hold, the loop and the
       noise bench's kick run step at 2.5 ps and the detector deck at 4 ps,
       the loop holds two cycles, and the jitter decks start their kicked
       runs near the first kick. The clean-clone ``.ci/run`` of commit
       f4e71ca took 123 CPU-minutes (177 at 02d0d73, 283 before), with
       every bench under 15 minutes a corner and the loop under 16.
     - The README's bench table; ``.ci/run``'s CPU time
   * - 24
     - The agreement row compared the transistor loop with a second, simpler
       loop with one uniform step, not with the model that carries the
       lock, jitter and bandwidth rows. At tt the held code dithers across
       the 127 to 128 cell carry, which that loop did not have (18.2 %
       against 20 %).
     - High
     - The loop bench runs the model of ``model/`` (its plant, run and
       bit-exact filter) over a fine map that 4 ns open-loop runs of the
       loop's own deck measure at every code the closed run visits, carries
       included. The second loop model is removed and the bit-exact logic
       lives in ``model/``. The bench also checks that the model's logic,
       fed the deck's decisions, gives every fine code of the run. The deck
       starts the coarse switch nodes on their settled levels, so that the
       held cycles do not drift (1.4 kHz/ns had given 20.81 % at ff).
     - ``loop.model_error_pct``, ``loop.logic_code_mismatches`` and
       ``loop.held_drift_khz_per_ns`` at every corner

Review before drawing the core
------------------------------

The corners were closed and the sign-off came within its budget, with 22 of
the 28 binding rows met. The review estimated the drawn core's wiring from the
kit's technology file, ran the divider and the coarse bench at the crossings,
and ran the model on the loop bench's own maps. The table keeps each fault that
it showed and the fix that went into the design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The schematic carried 20 fF a side of wiring and nothing on the
       coarse switch nodes, the fine lines or ``ct``, while a compact drawing
       adds 120 to 195 fF a side. At ff the band search's top row left only
       115 fF a side, so the first extracted core would have missed it and
       raised ``cal_fail`` near 3.28 GHz.
     - High
     - Every node of the core got an estimate from the kit's technology
       file (``circuits/dco_wires.sp``, kept out of the netlists that LVS
       reads), and the fixed capacitor was redrawn as 4 µm fingers strapped
       at both ends and trimmed to 172 a side for them. The extracted tank
       came out at 302 fF a side against the 119 fF estimated, mostly the
       fixed capacitor's gate straps and the banks' wiring, so the fixed
       capacitor was trimmed once more on the extracted core, to 148
       fingers a side, which leaves the two band-search rows 44 and 47 MHz
       of margin at ff (``doc/dco.md``, drawn core).
     - ``dco_coarse`` rows and ``band_search_top``, ``band_search_bottom``
       on the extracted core at every corner; ``drawn_coverage``; the table
       of extracted against estimated capacitance in ``doc/dco_layout.md``
   * - 26
     - The bandwidth plan put an extra register stage in gears 0 to 2, but
       the transistor loop runs its 20 cycles in gear 2, where the stage
       breaks the 8 ps run (2.44, 1.06 and 2.29 ps on the bench's own start).
     - High
     - The plan's loop section now puts the stage in gears 0 and 1 only, and
       designs gear 2 against the bandwidth and the transistor run's spread
       together. It is built with the bandwidth row, which stays pending
       until then.
     - ``model.bandwidth_max_mhz`` (pending) and ``loop.lock_error_ps`` at
       every corner
   * - 27
     - The start-spread tool kept the run's integer code and scanned only the
       held fraction, so every start at tt was up to a step fast on one side:
       its 23 % of starts over 2 ps at tt, and 0 % at ss, came from the
       method.
     - Medium
     - The tool moves each run's fine map with the target over 32 positions,
       so that every start is on its locked code, and scans the held error
       apart. On the schematic loop runs no start at tt or ff exceeds 2 ps
       (1.98 and 1.93 ps at worst), and 2.1 % do at ss (2.51 ps), where the
       integrator's overshoot still unwinds in the last cycles. The loop
       bench prints the held frequency less the target.
     - The spread tool's tests and its table in ``doc/model.md``

Also found: the bias block had no junction areas, and its two mirrors carried
``m`` without ``mult``; both are mended, and no operating point moved. While
the core was drawn, the tail-gate filter capacitor turned out to have its gate
on the supply and ``vbpf`` on its drain, so it held 0.21 pF instead of about
16 pF (``doc/failures/dco-filter-gate.md``); with the gate on ``vbpf`` the
bias block's flicker at ff fell from -116.8 to -130.5 dBc/Hz at 1 MHz.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The datasheet gave gear 2's old reset Kp, omitted that a band may
       not hold over temperature, and gave lock and jitter without switch
       delay or lock-code fraction.
     - Medium
     - Mended in the datasheet and logic guide.
     - Datasheet
