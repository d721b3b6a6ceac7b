=============
Design review
=============

The plan of cloq was reviewed before design work by readers who had only
the specification and the plan, and each failing case they could show was
fixed in the plan. A second reading later added three cases (R1 to R3), a
review of the first cut added DR9 to DR22, and a review of the plan's third
revision, the pass-stack conveyor and the regulated fan-out input, added
DR23 to DR29. The table below keeps every case with its fix and the test or
run that covers it. Results of DR1 to R3 are from the first cut's run on
the schematic, and results of DR9 to DR22 from the full ``signoff run`` of
the second revision (records/ci_time.rst, attempt 3). Results of DR23 to
DR28 are from the full ``signoff run`` whose table is in the README. The
later runs simulate the blocks as schematics with the core extracted from
its layout, unless a scratch deck is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with result
   * - DR1
     - With two inversions after each summing node, the bits leave active
       high at the wrong sense: +3.2 uA reads 011, zero reads 7, the trim
       search rails to code 31 and SIGN reads 0 for current into IIN.
     - high
     - Comparator outputs are ABOVE_N, low above threshold; the encoder
       takes the inverted bits; SIGN leaves after an odd number of
       inversions.
     - ``tests/encoder.test`` (all eight thermometer counts, passed);
       sign bench; system bench. Sign bench: no wrong sign at typical and fast_hot; the slow_cold run stops with a time step too small (open, listed). System bench: no wrong code at typical and fast_hot.
   * - DR2
     - A flipped-voltage-follower fan-out passes its slew bias through the
       input device, so every output carries IABS plus about 8 uA.
     - high
     - The fan-out gate line is driven from IABS by a separately biased
       follower whose bias never flows in a matched device. The plan's
       amplifier holding IABS at VREF was not used: with IABS at high
       impedance it forms a loop with two integrators (see the design
       log).
     - absval bench (current into the fan-out at zero input); stability
       bench, fan-out loop. Zero input reads 3.9 nA into the fan-out at typical and 4.9 nA at slow_cold, but 56.6 nA at fast_hot, where leakage of the long devices swamps the idle (open, listed). Fan-out loop margin 57.8 degrees or more.
   * - DR3
     - A fixed class-AB idle of 2 to 4 nA per device adds 0.8 to 1.6% at
       0.5 uA and 8 nA at zero.
     - high
     - Product-law class-AB control, idle at most 2 nA per device; small
       points taken from a transient after power-up.
     - absval bench, transient points at zero and plus and minus 50 nA.
       Within 10 nA at typical (3.9 nA) and slow_cold (4.9 nA); 56.6 nA at fast_hot (open, listed).
   * - DR4
     - The search leaves threshold 4 up to one step low, and the sign
       asymmetry adds on the negative side: 4.4% against 4%.
     - high
     - DAC fixed part 84.0% with a 0.5% HALF branch switched on after the
       search; every conveyor copy cascoded for a small sign asymmetry.
     - thresholds bench, both signs. 1.4% at typical, 3.4% at slow_cold, 7.0% at fast_hot; the mismatch run reaches 19%, mostly from the conveyor's small output units (open, listed).
   * - DR5
     - The fold mirror, fed by the signal alone from a 3 nA idle, takes 0.5
       to 0.9 us on a step to 0.55 uA.
     - medium
     - The fold mirror has its own driven gate line, and its settling is in
       the decision budget.
     - decision bench, positive steps. The fold mirror is diode-connected through its own cascode level rather than driven; the conveyor and fold reach 0.5 uA 0.32 us after a step to 0.55 uA (scratch deck, typical).
   * - DR6
     - At 12 uA the conveyor loop crosses unity above 1 GHz, so a sweep
       ending lower reads no crossing and passes as 180 degrees; the fan-out
       drive had no stability figure.
     - medium
     - Sweep 1 Hz to 10 GHz; 180 degrees only where the gain is below unity
       at the lowest frequency; a gain at unity at 10 GHz prints -180; every
       loop at 0, plus and minus 50 nA, 0.5 uA and 12 uA.
     - ``tests/loop.test`` (double injection on two RC loops against their
       analytic margins, and the rules above in ``tests/measure.test``,
       passed); stability bench. Smallest margin 45.6 degrees at typical, 47.0 at slow_cold, 43.3 at fast_hot, each the conveyor at +12 uA (open at fast_hot, listed).
   * - DR7
     - The step to 9.9 uA moves the most fan-out gate charge; a drive sized
       on the small step takes 2.4 us at fast_hot.
     - medium
     - The fan-out drive grows with the input (an unmatched diode copy on
       the gate line biases the follower).
     - decision bench, all fourteen steps. Steps to 9.9 uA decide in 0.78 and 0.81 us at typical; the 0.55 uA steps take 2.14 and 2.17 us (open, listed).
   * - DR8
     - The ladder's gate line (111 gates, about 23 pF) settles with a 1.2 us
       time constant, so 64 cycles per bit leave 2 to 6 nA of resolution.
     - medium
     - 128 cycles per bit; steered-off DAC branches go to VDD.
     - system bench (code found by cloq_trim in d_cosim); thresholds bench.
       The search by cloq_trim in d_cosim finds code 18, the same code as the thresholds bench's search at typical.
   * - R1
     - The trim code found at 27 C cannot be read out, so it cannot be
       stored and applied through LOAD after a power cycle.
     - high
     - TRIM[4:0] are macro outputs of the trim logic, valid while DONE is
       high; run B of the system bench takes its LOAD code from those pins
       at the end of run A.
     - system bench. Run B reads the code from the TRIM pins of run A and checks on every sample that the logic holds it with HALF and DONE high.
   * - R2
     - A step to 9.9 uA takes 103 branch units from triode into saturation
       and kicks about 1.2 pC into the ladder's gate line, which the 2 uA
       diode alone restores in about 1.6 us.
     - high
     - The gate line is driven by a unity-gain buffer with a 20 uA tail; the
       reference node carries a MOS capacitor for the outer loop.
     - decision bench, 9.9 uA steps; stability bench, reference and buffer
       loops. Ladder reference loop 75.6 degrees and buffer loop 85.2 degrees or more at typical; the 9.9 uA steps decide in under 0.82 us at typical.
   * - R3
     - HALF is left undefined after LOAD and is not cleared by a second
       START, so a search can run with the half step on.
     - medium
     - START clears HALF before the first trial; LOAD ends any search and
       sets HALF with the code (DONE rises).
     - logic bench around the model (restart, load during a search, load
       over start, reset; 2,254 checks, no failure) and its reset test.
   * - DR9
     - Mismatch samples put every negative trip at 0.85 or 1.1 times its
       nominal while the positive trips hold: the conveyor's small output
       units and fold mismatch by about 12% sigma, and the search on
       +3.0 uA never sees it.
     - high
     - Search on both signs with the code held midway (done). Sizing the
       three ratios for 0.38% sigma reached 0.6 to 1.1% in a scratch deck
       but left the 50 nA points unsettled, so it was not landed
       (records/threshold_error.rst, attempt 3 and analysis).
     - thresholds bench, 20 samples at each corner: 7, 3 and none met at
       typical, slow_cold and fast_hot, three trips beyond the 20%
       windows (open, listed). The absval bench prints the asymmetry:
       0.66, 1.01 and 0.91% at 0.5, 3 and 9 uA at typical; sigma 13.8,
       12.4 and 10.3% over 20 samples before the conveyor change of design
       log 43, which leaves the output units as they were.
   * - DR10
     - 56.6 nA into the fan-out at zero input at fast_hot.
     - high
     - Found: N units with L of 1 um or more conduct 10 to 30 nA per
       square at zero VGS at 85 C (design log 26). Not fixed.
     - absval bench: 43.2 nA at fast_hot, 4.6 and 5.4 nA at typical and
       slow_cold, after the floating pair was made smaller (design log 43;
       60.9 nA before); open, listed. Crossed corners in
       records/crossed_corners.rst.
   * - DR11
     - The conveyor's return ratio reads -180 degrees at low frequency at
       -0.5 and plus and minus 12 uA, yet a margin was printed.
     - high
     - The margin measurement fails every loop it cannot judge. The
       inverted reading came from the break: a second path from IIN
       through the source and the bench's VREF node stayed closed. The
       conveyor is now split at its output, and reads near 0 degrees at
       low frequency.
     - ``tests/measure.test`` and ``tests/loop.test`` (inverted loop,
       right-half-plane pole, breaks by name and by rule; passed);
       stability bench: conveyor 50.6, 51.7 and 48.3 degrees at +12 uA.
       The sign runs with 12 uA steps complete at every corner.
   * - DR12
     - The ladder buffer was opened at the gate of a diode-connected
       device, whose drain kept the loop closed.
     - medium
     - The buffer is split at its output (XAM and XAO drains against every
       gate on G); in the flat extracted core the same break is made by
       rule.
     - stability bench: buffer 84.4 degrees or more, reference 74.7
       degrees or more, every corner. The decision bench prints the gate
       line's kick on the 9.9 uA steps (15 to 45 mV, back within 1 mV in
       2.4 to 3.1 us, schematic).
   * - DR13
     - 2.17 us on the 0.55 uA steps at typical; IABS falls near 0 V at
       idle and must be lifted into 2 pF.
     - high
     - Fan-out follower at about 25 uA plus seven times IABS, 1.2 pF on
       IABS.
     - decision bench: 1.71 us at typical and 1.67 us at fast_hot; at
       slow_cold the step to -0.55 uA stays undecided, where the conveyor
       settles IIN slowly (open, listed).
   * - DR14
     - At slow_cold the sign and ramp runs stopped with a time step too
       small after large steps, and wrong codes followed sign reversals.
     - high
     - Cause found: the class-AB branches idle near 11 nA at slow_cold,
       and GN can only rise through XFP (design log 29). The runs now
       complete; the drive that fixes the decisions doubles the idle and
       was not landed.
     - system bench: no wrong code at any corner, after the class-AB bias
       was made to settle within about 16 us of power-up (design log 43;
       7 wrong codes at slow_cold before). Sign bench: 3 wrong signs at
       slow_cold (open, listed).
   * - DR15
     - absval error 4.8% at slow_cold, the fold out of saturation at
       12 uA and 1.08 V.
     - medium
     - The fan-out input sits lower at 12 uA; the fold was widened in a
       scratch deck (3.7%). IABS at 0.86 V still leaves too little for
       the P copy and fold.
     - absval bench: 3.88% at slow_cold (open, listed).
   * - DR16
     - One CI run took about 400 CPU minutes, over 200 in the thresholds
       bench's 60 mismatch runs.
     - high
     - The thresholds bench no longer steps the trim code (design log 32)
       and crosses zero with its summing nodes clamped: 398 DC points and
       one cold operating point per sweep, 45 to 80 s a run on the
       extracted core (design log 33). The sign and absval benches hold
       the conveyor and fan-out alone (design log 34), and the stability
       bench takes every operating point from one sweep.
     - CPU total of ``make test`` in the README: 128 CPU minutes and 22
       minutes on 8 cores (117 and 128 in two runs before), within the 150 planned,
       once the benches left out the core's inert dummy devices (design
       log 44).
   * - DR17
     - IMASTER joined NB through a 1 mOhm ideal resistor.
     - low
     - A wire: IMASTER is the master gate line.
     - netlist reading of ``cells/cloq_bias.spice``.
   * - DR18
     - With the search on +3.0 uA only, the negative thresholds carry the
       whole asymmetry.
     - high
     - Each START searches on the sign that SIGN shows; once both signs
       have a code, 2 x TRIM + HALF = code+ + code- + 1.
     - logic bench around the model (both orders, both sides of every code
       boundary over ladder errors of -14 to +14% and asymmetries of both
       signs, a repeated sign, LOAD during either search, reset; no
       failure in 2,254 checks); system
       bench run A finds 18 and HALF clear at every corner; thresholds
       bench prints both codes.
   * - DR19
     - Conveyor devices at gm/Id 12 need 0.5 to 0.63 V per output stack
       at 12 uA.
     - medium
     - Option not taken; the units stay in weak inversion.
     - absval bench at slow_cold (3.88%, open) and at ff, 1.08 V, 85 C in
       records/crossed_corners.rst.
   * - DR20
     - START after LOAD must clear DONE, or a mid-search TRIM looks valid.
     - medium
     - START clears DONE and HALF; a START after DONE begins a new
       calibration with both codes forgotten.
     - logic bench: DONE low during a search after LOAD, and one search
       after LOAD leaves DONE low (no failure).
   * - DR21
     - Ladder, DAC, fan-out and bias devices longer than the model's
       fitted 10 um.
     - low
     - Series stacks of instances: ladder units 2 x 6 um, DAC fine units
       2 x 6 um, fan-out 2 x 10 um, conveyor sources up to nine 10 um
       devices in series.
     - netlist reading; thresholds bench at typical (1.25%).
   * - DR22
     - A crossing kept as a CI row, or a fault aimed at a row with
       samples, would break the CPU budget.
     - medium
     - The crossings run outside CI (``make crossings``); both circuit
       faults aim at rows without samples.
     - records/crossed_corners.rst; CPU total in the README.
   * - DR23
     - A step from zero to -50 nA at slow_cold, SIGN read at 2 us: the
       2 MOhm source lets the translinear branches grow about sixfold, and
       they must move GP with the matched P pair, 1.5 to 2.2 pF.
     - high
     - GP is driven from the amplifier through an NMOS follower at 2 uA
       and a PMOS follower at 8 uA, with a MIM capacitor across the pair
       that keeps the loop stable at -12 uA. The sign detector is a small
       pass-stack copy against half a P unit. SIGN is still slow at
       slow_cold, because the amplifier's drive grows only a few times
       once IIN leaves the level shifters' range (design log 58). Open.
     - sign bench: no wrong sign at typical and fast_hot, 6 at slow_cold
       (open); SIGN after a 50 nA step within 1.76 us at typical, 1.90 us
       at fast_hot and 2.87 to 4.02 us at slow_cold. Stability bench with
       the buffer inside the conveyor loop: worst conveyor point 51.1,
       54.5 and 47.4 degrees at typical, slow_cold and fast_hot (-0.5,
       -0.5 and -12 uA).
   * - DR24
     - Zero input at ff, 85 C: the P output and P copy conduct at VSG = 0,
       and X receives that current twice.
     - high
     - The source-rail servo of the P pair on a replica unit was built in
       five variants and not landed. The best held fast_hot with X at a
       fixed 0.29 V in a scratch deck (1.59% and 14.8 nA), but with the
       fan-out it settled 15 us after the supply ramp or left 80 nA in X
       (design log 59 and 66). The fan-out now holds X at 0.28 V at zero
       input at fast_hot (DR27), which halved the current. Open.
     - absval bench at fast_hot: 6.78% and 41.4 nA (open), 41.4, 86.2 and
       64.2 nA into X at zero, +50 and -50 nA, 533.9 and 509.3 nA at plus
       and minus 0.5 uA; the ff, 1.08 V, 85 C crossing in
       records/crossed_corners.rst.
   * - DR25
     - X window at slow_cold and 12 uA: the pass stack needs X at most
       about 0.33 V, and a W/L 1 fan-out input holds its foot at 0.22 V
       or more.
     - high
     - Fan-out devices of W/L 4 (49/12 um, twelve 1 um pieces in series).
       X is held at XREF, a copy of the cascode feet plus about 0.1 V, by
       a PMOS-pair amplifier driving a follower on the gate line.
     - absval bench, X at 0 and at 12 uA: 0.252 and 0.324 V at typical,
       0.226 and 0.311 V at slow_cold, 0.282 and 0.352 V at fast_hot (1.32
       V). Thresholds bench at slow_cold: 0.42% after trim.
   * - DR26
     - Threshold 1 over the samples at -20 C: an offset at IIN is a
       current of opposite sign on the two signs, which a gain trim
       cannot remove.
     - medium
     - Matched diodes at the ends of both branches, and the pull-down
       mirror device 12% narrower, against the kit's output conductance
       in weak inversion (design log 56). The random part is not yet
       within its budget. Open.
     - absval bench, offset of IIN at zero: -0.24 mV (-0.12 nA) at
       typical, 0.65 mV (0.32 nA) at slow_cold, 5.61 mV (2.81 nA) at
       fast_hot, where the P units' leakage sets it. Twenty samples at
       typical (absval bench, scratch fan-out of an earlier cut): 3.56
       mV sigma, 1.78 nA against 0.7 nA.
   * - DR27
     - Fan-out loop with X as its one integrator: 50 degrees at 12 uA
       and the 0.55 uA step within 0.6 us need about 2.5 mS of drive.
     - medium
     - The follower's bias grows with the signal through an unmatched
       diode copy, a small copy of the mirror feeds the line current back
       into the drive node so the gain falls at 12 uA, and X carries
       10 pF with a 2 kOhm lead zero. The mirror's sources share a node
       lifted by twice a replica's leakage, so the line keeps the mirror
       below its leakage at fast_hot and the loop keeps its gain at zero
       input (design log 67).
     - stability bench, fan-out loop: worst 56.8, 53.0 and 56.4 degrees at
       typical, slow_cold and fast_hot (-0.5 uA), 64.6 degrees or more at
       zero and plus and minus 50 nA at fast_hot. Decision bench, the
       0.55 uA steps: 0.90 and 1.37 us at typical, 1.27 and 3.65 us at
       slow_cold (open, the conveyor's), 1.00 and 0.87 us at fast_hot.
       Supply bench: 163.5 uA at 9 uA in.
   * - DR28
     - Full-scale reversal at slow_cold: IIN held below VSS for 5 us while
       GP slewed at 50 mV per us, and the code read 0, then 3, for about
       5 us.
     - high
     - Not fixed. GN slews at 13.5 to 22 V per us, and GP at 5 to 7 V per
       us at first, but then at about 50 mV per us, and on +12 to -12 uA
       IIN sits at VSS for about 3 us while the pass stack conducts
       backwards from X (scratch transient at slow_cold, design log 60).
       Open.
     - decision bench: reversals between plus and minus 3.3 and 9.9 uA,
       eight in one chain, code and SIGN read 2 us after each edge:
       3, 7 and 3 wrong codes at typical, slow_cold and fast_hot (open).
       Every reversal to a negative level reads one code low at typical
       and fast_hot. At slow_cold each of them reads code 0, and three of
       their four signs are still wrong.
   * - DR29
     - A source above 2 MOhm and 200 fF can drop the conveyor's loop
       below 45 degrees. At fast_hot a fall just below threshold 1's band
       reads one code high.
     - medium
     - Datasheet states the source, ramp and step.
     - Documents only.
