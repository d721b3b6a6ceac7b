==========
Design log
==========

Each entry records a design failure met while building cloq: what failed,
the cause and the fix. Figures name the run that made them and come from
the schematic unless stated otherwise.

1. Master diode cascode in triode
=================================

What failed
  The low-voltage cascode of the master diode in ``cloq_bias`` ran with
  20 mV across it at typical (ngspice operating point, schematic), so the
  cascode was in triode.

Cause
  A 30 um / 4 um master at 2 uA sits in weak inversion with VGS near
  0.19 V, which cannot hold two saturated devices.

Fix
  None needed for the master itself: the cascode in triode still sets the
  master's drain at about 0.17 V, where the master is saturated, and every
  DAC copy uses the same cascode density. The trim search removes what
  remains of the ratio error.

2. Narrow fingers do not scale
==============================

What failed
  A first check of the DAC ratios gave 0.128 uA from a 3 um single-finger
  copy of the master, 36% below the 0.2 uA that its width predicts.

Cause
  The kit's narrow-width effect: a 7.5 um finger carries exactly a quarter
  of the four-finger master, a 3 um or 0.3 um finger much less than its
  share.

Fix
  Every ratio is built from equal fingers or equal unit devices.

3. Gate line held at VREF by an integrating amplifier
=====================================================

What failed
  The plan drives each large matched gate line (fold, fan-out, ladder
  reference) from an amplifier that holds the mirror's input node at VREF.
  Worked through on paper, that loop has two integrators, the amplifier
  into the gate line and the mirror into its high-impedance input node. A
  zero damps it only over part of the range, and the mirror's
  transconductance changes by several hundred times between the 2 nA idle
  and 12 uA.

Cause
  Both nodes of the loop are high impedance, and one of them moves with
  the signal.

Fix
  The diode connection of each mirror goes through a separately biased
  buffer instead: an NMOS follower in ``cloq_fanout``, a unity-gain
  amplifier in ``cloq_ladder``. The loop then has one integrator, on the
  input node. The input node sits at the gate-line voltage, not at VREF,
  and the low-voltage cascodes hold every copy's drain voltage equal. The
  fan-out follower's bias grows with the input through an unmatched diode
  copy on the gate line, and a MOS capacitor on IABS sets the crossover.
  Its margin is 53 degrees or more at 12 uA at all three corners (scratch
  AC runs of the block, schematic).

4. Trim DAC copies off by the master's drain voltage
====================================================

What failed
  A DAC copy at 0.3 V of drain voltage carried 8% more than the master at
  the same gate, and the DAC gain moved 6.7% between 27 C and 85 C
  (scratch DC runs of ``cloq_ladder``, schematic).

Cause
  NMOS at L = 4 um in weak inversion loses about 0.7% per 10 mV of drain
  voltage, and the master's cascode in triode leaves its drain 20 to 65 mV
  below NB, moving with temperature.

Fix
  A 1 uA amplifier in ``cloq_ladder`` holds every copy's cascode drain at
  NB through regulating devices, as in the master.

5. First conveyor far too slow
==============================

What failed
  The first cut of ``cloq_absval`` took over 10 us to follow a step to
  0.55 uA, read SIGN wrong on six of sixteen steps of the sign bench, and
  left the plus and minus 50 nA points unsettled (34.8 and 10.2 nA read
  against 50 nA; absval bench, typical, schematic).

Cause
  The output pair's transconductance spans about 0.1 to 150 uS. With a
  class-A error amplifier, a stable loop at zero and 50 nA needs a tiny
  amplifier current on large gate capacitors, and in weak inversion the
  slew is then tied to the small-signal bandwidth.

Fix
  The error amplifier was rebuilt as a translinear class-AB stage: IIN and
  VREF are each shifted by one NMOS VGS and one PMOS VSG, and two branches of
  about 30 nA each grow exponentially with the input error, so a step drives
  the gates at microamperes while the small-signal gm stays small. The 5 pF
  gate capacitors went; 0.29 pF Miller capacitors from a follower of IIN
  avoid the right-half-plane zero that direct Miller capacitors gave at
  idle. A step to 0.55 uA now reaches 0.5 uA at the fan-out input in
  0.32 us, and the absval bench reads 1.07% and 3.5 nA (typical,
  schematic).

6. Transient time step collapse
===============================

What failed
  Transients of the whole macro stopped with "timestep too small" on
  switching nodes (comparator and encoder outputs, PCAS), with method=gear
  and reltol=1e-4 already set.

Cause
  Fast edges on the kit's PSP devices under the default truncation error
  tolerance.

Fix
  The configuration's ngspice options add trtol=1 (the value ngspice itself
  takes once an XSPICE device is present), itl4=200, and 10 aF and 10 TOhm
  from every node to ground, which move no figure by more than a few pA.

7. Slow operating points
========================

What failed
  Every operating point of the whole macro needed gmin stepping, 7 to 20 s
  each, so a bench built from separate operating points overran its time.

Cause
  About 600 PSP devices with several high-gain loops; each Newton
  iteration costs about 7 ms of device evaluation.

Fix
  The threshold bench strings all its points into one DC sweep of a control
  voltage that sets the source current by table, with filling points so
  that no step falls back to a cold start. The trim search's trials start
  Newton from the node voltages of the trial before.

8. Bias with a dead state
=========================

What failed
  After power-up NBA and PBA appeared only 12.5 us late (scratch transient
  of ``cloq_absval`` with ``cloq_bias``, typical, schematic).

Cause
  The PBA leg of ``cloq_bias`` was cascoded from NCAS, and NCAS was made
  from PBA, so the pair had a second state with no current, left only by
  leakage.

Fix
  The PBA leg has no cascode; its NB copy is 6 um wide, which gives 0.49 uA
  at its higher drain voltage. IMASTER now lifts NB and with it every line
  during the supply ramp: NBA is up 0.57 us and NCAS 1.5 us after the ramp
  starts.

9. Shim time reversal in d_cosim
================================

What failed
  Run B of the system bench printed "time reversal ... in Icarus Shim VPI"
  at 5.05 us, during LOAD (typical, schematic).

Cause
  ngspice rejected an analog time step after the event domain had already
  advanced the Icarus model; the shim cannot step back and keeps its state.

Fix
  The run is kept, and the bench instead checks on every ramp sample that
  TRIM, HALF and DONE hold the loaded code. The 10 MHz clock is made in the
  event domain (d_osc), so its edges no longer set analog time steps.

10. Time step collapse at slow_cold
===================================

What failed
  At slow_cold the sign run stopped at 49.6 us, after a 12 uA step, and the
  ramp run of the system bench at 194 us, where the input falls from
  12.5 uA to zero in 20 ns; both with "timestep too small" on VREF (full
  signoff run, schematic).

Cause
  Not found yet. The fast conveyor drives IIN and its gates hard on large
  falls of the input, and VREF is the bench's 1 kOhm node that IIN returns
  through the source.

Fix
  Open; both rows stand in the pending list.

11. Margins printed for loops that could not be judged
======================================================

What failed
  The stability bench printed 83 degrees for the conveyor at -0.5 uA,
  whose return ratio is -2686 at 1 Hz, and 85 degrees for the ladder
  buffer, whose measured gain was 0.003 at low frequency and 2.6 near
  300 kHz (stability bench, typical, schematic, first cut).

Cause
  The margin was taken as 180 degrees less the phase's distance from 0 at
  any unity crossing, and a gain that never reached unity counted as 180
  degrees. Neither rule can tell an inverted loop, an open-loop
  right-half-plane pole or a bad break from a sound loop.

Fix
  ``measure::phase_margin`` returns -180 degrees, a failing value, for a
  loop whose phase at 1 Hz is more than 90 degrees from 0, whose gain there
  is below unity, or whose gain is still at or above unity at 10 GHz, and
  the bench names the reason. With the first-cut conveyor the bench now
  prints -180 degrees for the conveyor at -0.5, +12 and -12 uA (stability
  bench, typical, schematic).

12. Ladder buffer opened at a diode-connected gate
==================================================

What failed
  The ladder buffer's loop was opened at the gate of XAM, which is also
  its drain. The figure was the 0.003 gain of item 11.

Cause
  G closes two loops through the buffer, one through XAM's own gate and
  one through the reference units and X. A break at XAM's gate leaves the
  second loop closed, which holds G at low frequency.

Fix
  The bench splits G at the buffer's output instead: the drains of XAM
  (terminal 1) and XAO (terminal 1) form the driver side, and every gate on
  G the load side. The loop gain is then 1.7e4 at 1 Hz and the margin 85.6
  degrees at zero input and 80.8 degrees at plus and minus 12 uA (stability
  bench, typical, schematic).

13. Fold loop phase rising at +12 uA
====================================

What failed
  At +12 uA the fold loop's phase rises from 0 at 1 Hz to about +250
  degrees where the gain falls through unity near 11 MHz, and the bench
  prints -70.2 degrees (stability bench, typical, schematic).

Cause
  Not found. A phase that rises while the gain falls is the mark of an
  open-loop right-half-plane pole or of a second path around the break at
  XF0's gate.

Fix
  Open. The figure stands in the loop_phase_margin row.

14. Fan-out too slow from idle
==============================

What failed
  The steps to plus and minus 0.55 uA decided in 2.14 and 2.17 us (decision
  bench, typical, schematic).

Cause
  At idle the fan-out's gate line sits near 80 mV and its 10 uA follower is
  starved, so IABS rests near 0.29 V against 0.46 V at 0.55 uA. The step
  current alone lifted IABS into the 2 pF compensation capacitor, and IABS
  reached its final level only 1.3 us after the edge. The summing node then
  needed another 0.8 us at 50 nA of overdrive.

Fix
  The follower is a 400 um / 0.5 um device in weak inversion, biased at
  about 25 uA and growing by about seven times IABS, so the gate-line pole
  sits well above the loop crossover and 1.2 pF on IABS is enough. The
  output cascodes are 12 um / 0.5 um, which takes gate off each foot and
  drain off each summing node. The steps to 0.55 uA now decide in 1.63
  and 1.67 us at typical and 1.44 and 1.23 us at fast_hot (decision bench,
  schematic). The fan-out loop keeps 51.6, 56.4 and 50.3 degrees or more
  at every input point at typical, slow_cold and fast_hot, and the macro
  draws 166 uA with 9 uA in (stability and supply benches, schematic).

15. Conveyor input slow to settle at slow_cold
==============================================

What failed
  Both steps to 0.55 uA stayed undecided after 4 us at slow_cold, with
  every larger step deciding within 1.28 us (decision bench, slow_cold,
  schematic).

Cause
  IIN leaves VREF by 185 mV on the step to -0.55 uA and returns only
  slowly, 32 mV off after 4 us, while the GN line creeps up, so part of
  the signal flows into the source's 2 MOhm and the current reaching IABS
  rises over microseconds. IABS and the fan-out's gate line follow it
  (scratch transient of the whole macro, slow_cold, schematic). The same
  run stopped with "timestep too small" on VREF 0.24 us after the input
  fell back to zero, as in item 10.

Fix
  Open. It lies in ``cloq_absval``.

16. Decision and stability benches over their time budgets
==========================================================

What failed
  The decision bench took 441 CPU seconds at typical against 120 s, and
  the stability bench 61 s against 30 s (decision and stability benches,
  typical, schematic).

Cause
  The decision run has about 19,500 time points at about 20 ms each. Each
  step and each return to zero costs about 500 points, because every
  comparator and encoder edge sets the time step. Loosening trtol to 7
  stopped the transient with "timestep too small" (scratch transient,
  typical), and the KLU solver saved about 5%, because device evaluation
  dominates. The stability bench spends most of its time in seven
  operating points, each needing about 5 s of gmin stepping. A .nodeset
  taken from the neighbouring input point does not avoid it.

Fix
  Open. The decision bench keeps only the vectors it reads, and its length
  is set by the specification's steps and idle time. The stability bench
  solves its seven operating points in one run instead of seven, which
  saves the start-up of six runs (about 1.7 s each).

17. Fan-out devices past the model's fitted length
==================================================

What failed
  The fan-out's matched devices were 16 um long, beyond the kit model's
  fitted range of 0.13 to 10 um.

Cause
  One device of W/L = 1 and 256 um2 per output.

Fix
  Each output's device is two series halves of 20 um / 10 um, each its own
  instance, which also raises the area to 400 um2 per output. Output k
  against output 4 at 0.5 uA then has a sigma of 0.59% at 27 C and 0.69%
  at -20 C, against 0.68% and 0.79% for the first cut (100 seeds, scratch
  DC runs of ``cloq_fanout`` with ``cloq_bias`` and an ideal input current,
  typical process). Two 8 um halves of the first cut's 256 um2 gave 0.86%
  at -20 C, so the split alone costs matching and the added area pays for
  it.

18. Ladder gate line kicked by the largest steps
================================================

What failed
  On the steps to plus and minus 9.9 uA the ladder's gate line G leaves
  its idle level by 29.5 and 45.1 mV and comes back within 1 mV only 2.48
  and 2.42 us after the edge at typical. At fast_hot the figures are 35.3
  and 38.9 mV with 2.70 and 2.60 us, and at slow_cold 14.8 and 41.3 mV
  with 3.05 and 2.72 us (decision bench, schematic). A unit's current
  moves by about 1% per mV of G.

Cause
  Every branch unit's drain falls from near VDD as its summing node
  trips, and the charge through the units' gate-drain capacitance lands
  on G, which the buffer then restores.

Fix
  Open. It lies in ``cloq_ladder``. No wrong code was read 2 us after any
  edge at typical and fast_hot, and every 9.9 uA step decided within
  1.11 us at the three corners.

19. Ideal capacitors inside the ladder
======================================

What failed
  The first cut of ``cloq_ladder`` held fpd, NS and VRC with ideal
  capacitors (CFP 50 fF, CNS 0.1 pF, CRC 0.5 pF), which the kit cannot
  draw and LVS refuses (netlist reading while drawing the core).

Cause
  The filter and compensation capacitors were written as SPICE elements
  during the first cut and never replaced.

Fix
  Each is a PMOS capacitor to VDD (gate on the node, 11.5 fF/um2 in
  inversion): 2/4 um on fpd, 3/3 um on NS and two fingers of 4/5.5 um on
  VRC. A PMOS is used because NS sits near 0.15 V, where an NMOS gate
  would be depleted.

20. Kit generator breaks short and narrow devices
=================================================

What failed
  The first drawn core failed DRC with Metal1, Metal2, Via1 and Via2
  spacing and Metal1 and Metal2 area errors, all in the row of trim
  inverters and comparators and on small pads (signoff drc,
  ``cloq_core``, first layout).

Cause
  The kit's Magic generator puts the gate contact of a 0.13 um long or
  0.3 um wide device within 0.16 um of its drain and source contacts, and
  its Metal2 pads on small devices are under 0.144 um2.

Fix
  The trim inverters and the comparators' second inverters are 0.5 um
  long, and the trim inverters' NMOS 0.5 um wide. The comparator's first
  NMOS keeps its 0.3/1.2 um: the layout script moves the gate contact of
  a device under 0.5 um wide 40 nm further out (the generator's
  gate_to_polycont of 0.26 um) and grows small Metal1 and Metal2 pads
  outwards to the minimum area. A first fix that widened this NMOS to
  0.5/2 um added 7 fF of gate to every summing node.

21. Summing node wiring slowed the decision
===========================================

What failed
  In the first drawn core every array row carried every summing node
  across its whole width: 1.06 pF of wiring on SUM1, which had not
  decided 4 us after its 0.55 uA step, and 2.09 us on the 1.1 uA step
  (core bench, typical, extracted).

Cause
  Fixed full-width tracks at 0.6 um pitch in 13 rows and spines that ran
  to labels above every row. The 50 nA overdrive of the first branch has
  to discharge the wiring together with the source's 200 fF.

Fix
  Tracks span only their own stubs and end at the spines, rows end at the
  spines, tracks are 0.8 um apart and ports are labelled at the top of
  their own spines: 66 fF on SUM1, 1.27 us at typical and 1.91 us at
  slow_cold (signoff run of cloq_core, extracted). SUM1 then coupled
  7.4 fF to its own comparator's mid node through neighbouring gate
  tracks, which the inverter's gain multiplies. Summing nodes now take the
  outer gate tracks and the mid nodes the inner ones, and summing node
  spines have a double gap: 49 fF on SUM1 and 1.72 us at slow_cold (core
  bench, extracted). Empty tracks beside SUM1 and SUM2 then left 42 fF on
  SUM1, and with the comparator's first NMOS back at 0.3/1.2 um (entry
  12) the slowest decision is 1.12, 1.53 and 0.97 us at typical,
  slow_cold and fast_hot (signoff run of cloq_core, extracted). Branch 1
  now sits in the centre row and branch 2 in a quad, each pair mirrored
  left to right, so that every row of theirs has one short track: 34 fF
  on SUM1 and 50 fF on SUM2 (extraction of cloq_core).

22. Macro benches on the extracted core
=======================================

What failed
  With the drawn core simulated from its layout, the thresholds bench
  stopped with "timestep too small" on vref at the 3.0 uA point of its
  trimmed sweep (vctl = 170) after 649 s of CPU, and the stability bench
  stopped with "no subcircuit" (thresholds and stability benches,
  typical, extracted core).

Cause
  The stability bench opens the ladder's loops inside the cloq_ladder
  subcircuit, which the flat extracted netlist no longer has. For the
  thresholds sweep the cause is not found yet. The core alone converges,
  and its seven trip points at code 16 with HALF set agree with the
  schematic within 0.001 % (scratch DC sweep, typical, extracted). The
  macro's sweep also converges from a cold start at 0, 100, 120 and 200,
  and fails only when continued from 0 past 120.

Fix
  Open. The stability bench needs the ladder's loop nodes by their
  extracted names (xl_x and xl_g) or the core's schematic, and the
  thresholds sweep a restart where its windows change.

23. Macro decision slower on the extracted core
===============================================

What failed
  With the core simulated from its layout, the macro's slowest decision
  rose from 2.17 us (first cut, estimated wire loads) to 2.50 us, on the
  step to -0.55 uA, and the run took 902 s of CPU against 433 s
  (decision bench, typical, extracted core against schematic).

Cause
  The summing node of the first branch carried 49 fF of extracted wiring
  against the 20 fF estimate, and the comparator's first NMOS had been
  widened (entry 20). Only 50 nA of overdrive charges that node.

Fix
  The placement and track changes of entries 20 and 21 bring it to
  2.29 us (decision bench, typical, extracted core, 929 s of CPU). The
  row was already missed on the schematic and stays in the pending list.

24. Series stacks that stall the DC sweep
=========================================

What failed
  With the replica current sources of ``cloq_absval`` restacked as nine
  0.15/10 um PMOS in series in the common well, the absval bench read
  98.7% at fast_hot. The 4.4 uA point of the positive DC sweep failed
  gmin and source stepping and fell back to a transient operating point
  (absval bench, fast_hot, schematic).

Cause
  Eight internal nodes at about 1 nA each, every device with its body at
  VDD, leave Newton with a nearly singular chain at 85 C.

Fix
  Each device of the stack sits in its own well with its body at its
  source. Nine in series give 1.16, 0.80 and 1.79 nA at typical, slow_cold
  and fast_hot, 14% above the former 90 um device (scratch operating
  points of ``cloq_bias`` with the stack). Ten in series stay within 5% of
  it, but left the first +50 nA decision of the sign bench at typical
  unmade 2 us after the step, so nine are used. The sweep then converges
  (absval bench, fast_hot, schematic).

25. Wide single fingers in the PSP model
========================================

What failed
  A 430/1 um PMOS drawn as one finger needed 0.68 V of VSG at 12 uA at
  slow_cold, against 0.42 V for the same device in 20 fingers and 0.52 V
  for the 20/1 um fold device of four fingers (scratch operating points,
  slow_cold, schematic).

Cause
  The kit's model does not scale a single very wide finger like a group of
  narrow ones.

Fix
  Matched devices are drawn in fingers of 10 um or less.

26. Long NMOS conduct at zero VGS at fast_hot
=============================================

What failed
  With the N output units at 34/10 um (the area that the sign asymmetry
  needs), 470 to 620 nA flowed into the fan-out at zero input at fast_hot,
  and the N replica diode ran at 0.4 mV of VDS (scratch DC deck of
  ``cloq_bias``, ``cloq_absval`` and ``cloq_fanout``, fast_hot,
  schematic). The same class of leak gives the 61 nA at zero input of the
  landed revision at fast_hot (absval bench, schematic). In the first cut
  each 1/0.13 um N unit carried 3.3 nA at zero input and still 2.4 nA at
  -0.5 uA, with GN at 43 mV (same scratch deck).

Cause
  At 85 C on the fast corner an sg13_lv_nmos of L = 1 um or more conducts
  about 10 to 30 nA per square at VGS = 0, so no gate voltage above VSS
  holds a wide long N unit near 1 nA, and a diode replica cannot copy a
  VGS below zero.

Fix
  Open. A source rail for the N units near 0.27 V, held by a flipped
  follower, with the N replicas driven through followers, brings the
  zero-input current to 1.9 nA at typical and 16 nA at fast_hot in the
  same deck. The fold output and the P units then carry 4 and 6 nA per
  54/2 um unit at zero input at fast_hot, because they too conduct at
  VSG = 0 (records, absolute-value rows, attempt 3).

27. Fold follower sets a floor on the fold current
==================================================

What failed
  With the fold gate line driven by an NMOS follower from the fold input
  node, 0.40 uA reached the fan-out at zero input (scratch DC deck as in
  entry 26, typical, schematic).

Cause
  The input node cannot rise above VDD, so the follower's VGS is the least
  VSG the fold can have.

Fix
  The fold stays diode-connected. Its gate line still needs a drive that
  adds no floor, for example one that acts only while the line slews.

28. Fan-out input level starves the P copy at slow_cold
=======================================================

What failed
  At slow_cold and 12 uA both signs read low at the fan-out, the negative
  side by 2.3% and the positive side by 4.8% (scratch DC deck as in entry
  13, landed revision, schematic).

Cause
  IABS sits at 0.90 V at 12 uA, one follower VGS above the fan-out gate
  line, which leaves 0.18 V for the P copy and its cascode and for the
  fold output stack at 1.08 V. Widening the fold devices to 40/1 um lifts
  the fold node from 0.52 to 0.58 V and brings the error to 3.72%, but
  cannot help the P copy.

Fix
  Open. IABS must sit lower at high current (``cloq_fanout``), or the
  conveyor's copies need their own low-voltage cascode gates.

29. Sign at slow_cold after the restack
=======================================

What failed
  With the long devices restacked, the sign run at slow_cold completes,
  but two decisions are wrong: the step from zero to +50 nA (read at
  15 us) and the step from +12 uA to -50 nA (read at 54 us) (sign bench,
  slow_cold, schematic).

Cause
  The translinear branches idle near 11 nA at slow_cold, and on a 50 nA
  step the error at IIN cannot exceed 0.1 V, so their drive grows only
  about fivefold. After the step from zero GP reaches VDD within 1.5 us,
  and GN can then rise only through XFP, which conducts a few nA at
  VSG = VDD - VBP: GN stays near 0.07 V and the N units never take the
  50 nA. After +12 uA the N side holds IIN near 0.40 V for 3 us while GN
  falls at about 25 mV per us (scratch transient of ``cloq_absval`` with
  ``cloq_bias`` and ``cloq_fanout``, slow_cold, schematic).

Fix
  Open. A second copy of each branch mirror into the other gate (branch A
  into GN, branch B from GP, half size) turns both decisions right in the
  same transient, but doubles the class-AB idle: 135 nA reach the fan-out
  at zero input at fast_hot and 8.9 nA at typical (scratch DC deck as in
  entry 26). The idle must be brought back before that drive can land.

30. Conveyor return ratio inverted at low frequency
===================================================

What failed
  The conveyor's return ratio at 1 Hz is -2686 at -0.5 uA and -2501 at
  +12 uA, its phase rising from -180 to about -100 degrees by 100 kHz,
  while at zero input it is +2.2 at 0 degrees (loop files of the stability
  bench, typical, schematic). The same holds at slow_cold at -0.5, +12 and
  -12 uA. An open-loop right-half-plane pole lies in the loop as broken.

Cause
  The break at XA1 opens only the sense path. A second path stays closed:
  IIN drives the signal source's 2 MOhm, which returns to the testbench's
  VREF node of 1 kOhm, and VREF is the other input of the translinear
  amplifier (XLN1 and XBB1). It feeds back positively with about
  1 kOhm / 2 MOhm of the amplifier's gain, which exceeds unity once that
  gain passes about 2000. With VREF held by an ideal source instead, the
  same double injection gives +7900, +9845 and +971 at 1 Hz at -0.5, +12
  and +0.5 uA, at 0 degrees (scratch loop run of ``cloq_absval`` with
  ``cloq_bias`` and ``cloq_fanout``, typical, schematic).

Fix
  None in the circuit. The VREF path passes through the same amplifier as
  the sense path and carries a fixed 5e-4 of its gain, so the closed loop
  keeps 99.95% of its negative feedback and cannot latch; the sign runs
  with 12 uA steps of either sign complete at every corner. The loop run
  must open the VREF path as well, or hold VREF stiff, for its
  low-frequency phase to read near 0 degrees.

31. Conveyor margin at +12 uA, fast_hot
=======================================

What failed
  The conveyor's margin at +12 uA was 43.4 degrees at fast_hot (stability
  bench, schematic). Biasing the compensation follower from NBA at about
  10 uA raised it to 55.5 degrees, but the absval bench's power-up then
  stopped with a time step too small at 1.18 us (node xbias.m0d) at
  typical and lost a point of the DC sweep at fast_hot. An 80 um XVS on nq
  lost the same point. Doubling XVF and reducing the Miller capacitors to
  12 x 12 um gave 49.8 degrees, but the sign run at slow_cold then stopped
  with a time step too small at 37.4 us on node xdut.sum4, after the
  +12 uA step.

Cause
  The follower's transconductance sets the second pole at +12 uA and falls
  at fast_hot. A strong follower bias from NBA loads the bias lines while
  they ramp, and smaller Miller capacitors make the 12 uA edges faster
  than the core's summing nodes can follow.

Fix
  The follower XVF is doubled to 16/1 um in two fingers, with XVS on nq
  and the Miller capacitors unchanged: 46.4 degrees at +12 uA at fast_hot
  (stability bench, schematic), and the slow_cold sign run completes.

32. Trim search too slow on the transistors
===========================================

What failed
  The thresholds bench searched both signs as ten operating points, five
  per sign, then swept the trip windows. On the whole macro with its
  extracted core every operating point took about 12 s of gmin stepping,
  and so did every change of trim code inside a DC sweep, even with the
  trim pins ramped in 0.3 V steps (scratch decks, typical, extracted
  core). The search alone took 147 s of CPU against the 60 s planned for
  the whole bench.

Cause
  A trim code change switches DAC branches through the kit's buffer and
  switch devices, and Newton does not converge from the previous solution
  within its iteration limit. A .nodeset from the previous trial, KLU and
  raised iteration limits did not avoid the gmin stepping. Points of a DC
  sweep that only move the input cost 0.02 to 0.1 s each.

Fix
  The bench no longer steps the code. One sweep at code 16, 27 C and
  1.2 V passes threshold 4 of each sign, and a 0 V probe in series with
  fan-out output 4 gives that trip as the branch current (just above the
  trip) over the copy ratio (just below it). The rule of cloq_trim is then
  applied to the codes of the DAC law, T4(c) = T4(16) x (0.84 + 0.01 c),
  which holds to the DAC's unit error, below the search's own resolution.
  At typical it finds codes 18 and 17, as the ten operating points did
  (thresholds bench, typical, schematic core). With the extracted core the
  bench takes about 110 s of CPU: four gmin steppings (one start and one
  change of sign in each of its two sweeps) and 470 points, 400 of them in
  the trip windows, which reach 20% from each threshold so that every
  mismatch sample prints a trip. That is 70 points more than the plan's
  400 and about 50 s over its 60 s, which the CI total carries. The
  untrimmed trips are the trimmed ones scaled by the DAC law, not a second
  sweep, because the code change alone would cost as much as 120 points.
  The law's codes agree with the search of cloq_trim in d_cosim (system
  bench, run A) at typical and fast_hot; at slow_cold's process the bench
  finds 18 on both signs where the logic ends one step apart, so the bench
  holds HALF set and the logic clear, half a step (0.5%) apart (full
  signoff run, extracted core).

33. Thresholds bench over its CPU budget
========================================

What failed
  The thresholds bench took 87 to 143 s of CPU at one corner against the
  60 s planned, and its 66 runs in CI (three corners, 60 mismatch samples
  and the fan-out fault) made up about half of a CI run of 249 CPU
  minutes (full signoff run, extracted core). Its trips in the 3 to 4.5%
  band were also read only to 0.75%, so slow_cold printed 3.75% where the
  worst trip lay near 4%.

Cause
  Each of its two DC sweeps started from a cold operating point and fell
  back to another one where it jumped from the top of the positive
  windows to the start of the negative ones, about 13 s each. A sweep
  that instead ran down the positive windows and through zero started
  cold at +10.8 uA, which fails outright at slow_cold, and an unclamped
  bridge through zero fell back wherever a step of more than a few
  percent crossed a comparator flip or the class-AB handover.

Fix
  The sweep clamps every summing node at the top of the positive windows
  (a bench conductance to a level, both set by table of the sweep's
  control voltage), crosses zero with the nodes held, in steps of 1.7
  down to 2 nA, and releases the clamps at the start of the negative
  windows. It also starts with the nodes held, because at fast_hot,
  sample 7, the cold operating point with the comparators free did not
  converge, and where one point of a sweep has no reachable operating
  point at all (the same sample at 0.475 uA) the sweep runs once more on
  points 0.2% higher and prints the retry. The clamps carry no current at
  the points read. The search
  holds every node at VDD/2 throughout and reads threshold 4 where node 4
  passes that level, from two inputs of each sign. One cold operating
  point per sweep remains, 398 DC points in all. The trip windows step
  1% from 2 to 5%, so a trip near the limit is read to 0.5%. Trips and
  codes at typical are unchanged, and the bench takes 46, 80 and 41 s of
  CPU at typical, slow_cold and fast_hot (thresholds bench, extracted
  core, three at a time), where slow_cold still falls back three times in
  its windows; the 20 mismatch samples at typical took 64 s each with
  eight cores loaded. slow_cold now reads 3.5% (threshold 7 positive).

34. Conveyor benches carried the whole macro
============================================

What failed
  The sign bench took about 6 minutes of CPU at one corner against the
  20 s planned, and the absval bench 80 s against 15 s (sign and absval
  benches, typical, extracted core).

Cause
  Both decks held the whole macro, so every step of the conveyor also
  flipped the seven comparators of the extracted core, each flip costing
  about 200 time points.

Fix
  Both benches hold cloq_bias, cloq_absval and cloq_fanout, with the
  fan-out outputs held at VDD/2 by bench sources, the level at which the
  core's summing nodes decide. The figures are unchanged (sign errors 0 at
  typical and 2 at slow_cold, absval 1.10% and 4.0 nA at typical), and the
  benches take 14 s and 7 s of CPU (sign and absval benches, schematic
  blocks).

35. Shared fold out of headroom at slow_cold
============================================

What failed
  Drawing both signs through one PMOS fold diode, with a PMOS pass device
  from the fold's drain into IIN for negative inputs, leaves that drain at
  0.68 V at best at 12 uA and slow_cold. A PMOS diode needs 0.48 V of VSG
  at W/L 40 and 0.40 V at W/L 400 there (scratch operating points of single
  devices at 12 uA, ss, -20 C, 1.08 V), so the pass device keeps 0.08 V and
  neither side has room for a cascode. The landed fold node sits at 0.52 V
  at +12 uA (scratch DC deck of ``cloq_bias``, ``cloq_absval`` and
  ``cloq_fanout`` with the fan-out outputs held at 0.6 V, slow_cold,
  schematic).

Cause
  IIN at 0.6 V leaves 0.48 V below VDD at 1.08 V for the fold and the pass
  device in series.

Fix
  Not built. The option would also keep the N output against its copy as
  the sign asymmetry, the NMOS pair whose area leaks at fast_hot (entry
  26) and loads GN (entry 29).

36. Fan-out input above IIN
===========================

What failed
  With positive current passed from IIN straight into IABS through an NMOS
  pass device, IABS must stay below about 0.5 V at 12 uA. The fan-out's
  follower holds it at 0.87, 0.74 and 0.61 V at 12 uA at slow_cold,
  typical and fast_hot, with the gate line alone at 0.51 V at slow_cold
  (scratch DC deck as in entry 35).

Cause
  IABS sits one follower VGS above the gate line, and the gate line moves
  by 0.45 V from zero to 12 uA.

Fix
  A PMOS source follower from IABS ahead of the NMOS follower brought IABS
  to 0.33 V at 12 uA at slow_cold, but the two shifts cannot track the
  gate line over the range. IABS fell to 1 to 30 mV at zero input, the
  fan-out's input device ran in triode, and the absval bench read 3.15%
  and 20.5 nA at typical, 1.91% and 9.6 nA at slow_cold and 54.7% and
  332 nA at fast_hot (absval bench, schematic). IABS is now set by an NMOS
  VGS instead. A sense device on IABS is mirrored ten times onto the
  gate line, so IABS moves about 0.1 V over the input range and about 0.25 V
  between corners (records, absolute-value rows, attempt 7).

37. Pass device leaks at fast_hot
=================================

What failed
  With one 40/0.13 um pass device, 9.0% and 52 nA of error reached the
  fan-out on the negative side at fast_hot. Longer devices leaked more:
  51% with 80/0.25 um, 80% with 80/0.5 um and 211% with 160/1 um (scratch
  DC deck as in entry 35, fast_hot, schematic).

Cause
  At 85 C on the fast corner a long NMOS conducts at VGS = 0 (entry 26),
  and a short one loses threshold to DIBL at 0.45 V of VDS, so the pass
  device carries several times what its diode-connected replica predicts.

Fix
  Two short devices in series on GN, so that the upper one takes the VDS,
  and a replica built as the same stack, which gave 5.0% and 28 nA on the
  negative side in the same deck. The rest of the fast_hot error is the P
  units' leakage and the amplifier's offset (entry 38).

38. Level shifters crushed at slow_cold
=======================================

What failed
  IIN sat 15 mV above VREF at zero input at slow_cold, 7.5 nA through the
  source's 2 MOhm, with vrs and xs at 18 and 23 mV (scratch DC deck as in
  entry 35, pass-device revision, slow_cold, schematic).

Cause
  One NMOS VGS and one PMOS VSG at 30 nA add up to 0.58 V at slow_cold, so
  the shifter bias devices XLS1 and XLS2 run in triode at unequal VDS. The
  landed conveyor has the same shifters.

Fix
  Shifter and branch devices four times wider, which lowers both shifts and
  leaves the branch currents unchanged because the translinear ratio holds.
  The slow_cold DC error fell from 1.71% and 8.5 nA to 1.23% and 6.1 nA and
  the offset to 13.7 mV at its worst point (same deck). Not landed, with
  the rest of attempt 7.

39. Capacitor on the fan-out input
==================================

What failed
  With IABS near 0.2 to 0.35 V the NMOS capacitor XCX is depleted. As a
  PMOS capacitor to VDD it lifted IABS with the supply ramp, the gate line
  jumped to 0.32 V 1.3 us into the ramp, SUM7 went to -38 mV and the sign
  run stopped with a time step too small at 1.54 us on the comparator node
  xc7_mid (sign bench, slow_cold, schematic).

Cause
  A capacitor from IABS to VDD couples the supply ramp into the node that
  sets every fan-out current.

Fix
  A MIM capacitor to ground. The power-up then passes (same bench).

40. Replica on IABS closes a positive loop
==========================================

What failed
  With the N replica's source on IABS, the conveyor's return ratio was
  -180 degrees at 1 Hz at zero, -50 nA, -0.5 uA and -12 uA, its phase
  rising as the gain fell, and -261.6 degrees at +12 uA (stability bench,
  typical, schematic).

Cause
  The P copy feeds IABS, IABS lifts the replica and VBN, and XFN then pulls
  GP down and the P copy up. That local positive loop does not pass IIN,
  so the break at IIN leaves it closed.

Fix
  The replica sits on ir, a fixed copy of the fan-out input level at idle.
  With 2.4 pF on IABS the conveyor then holds 65 degrees or more at
  typical except at +12 uA (-275.7 degrees), where the pass device's
  source sees the poorly damped fan-out loop (entry 41), and 40.4 degrees
  or more at slow_cold. With 9.6 pF on IABS it holds 63.7 degrees or more
  at typical and 70.9 at fast_hot (stability bench, schematic).

41. Fan-out gate line driven by a current source
================================================

What failed
  With the ten-times mirror driving the gate line, the fan-out loop held
  1.8 degrees at +12 uA and 27 degrees at -0.5 uA at typical with 2.4 pF on
  IABS, and 26.2 and 40.4 degrees at -12 uA at typical and fast_hot with
  9.6 pF (stability bench, schematic).

Cause
  The mirror drives the gate line as a current source, so the line's only
  conductance is XMA, a W/L 4 device in strong inversion. The old follower
  XN1 gave the line several times that conductance, and the gate-line pole
  now falls near the crossover.

Fix
  Open. The gate line needs a low-impedance drive again, for example the
  follower XN1 fed from a current-mode level shift that keeps IABS low.

42. GN ceiling on large positive steps at slow_cold
===================================================

What failed
  On a step from zero to +12 uA at slow_cold IIN rose to 1.5 V and stayed
  there for microseconds, while GN stopped at 0.90 to 0.93 V against the
  0.98 to 1.0 V that the pass device needed (scratch transient of the sign
  bench's macro with a step at 6 us, slow_cold, schematic). VBP was still
  at 1.02 V 6 us after power-up, against 0.48 V in DC at +12 uA.

Cause
  The pass device needs GN one pass VGS above IABS, about 0.9 V at 12 uA
  and 1.08 V. GN rises only through XFP, whose gate VBP settles from the
  supply ramp through a 2 nA replica in tens of microseconds.

Fix
  Partial. A lower IABS and a wider pass stack bring GN to 0.87 V at 12 uA
  in DC at slow_cold, and the slow_cold sign run completes with one or two
  wrong decisions (records, absolute-value rows, attempt 7). The settling
  of VBP is open. With capacitors from VBP to ground and from VBN to VDD,
  VBP approached from below instead, and IIN stood at 1.0 V at zero input
  until it had settled (same transient).

43. Class-AB bias settled long after power-up
=============================================

What failed
  At slow_cold SIGN stayed low at the foot of the positive ramp, from 50
  to 55 nA, 19.5 to 22.5 us into the run (system bench, seven wrong
  codes), and on the sign bench's first step to +50 nA at 13 us.

Cause
  VBN and VBP, the gates of the floating pair, are set by 1.2 and 2 nA
  replicas into diodes four times the floating devices, about 80 and
  160 fF of gate. After the 2 us supply ramp VBN stayed near 60 mV and
  VBP near 1.02 V for about 10 us and reached their operating points,
  0.43 and 0.51 V, only after about 28 us (sign bench's transient with
  the bias nodes saved, slow_cold, schematic). Until then the class-AB
  stage held GN near ground and could not sink a small positive input.

Fix
  The floating pair and its replica diodes at a quarter of their size,
  the ratio between them unchanged, so the same replica currents settle
  VBN and VBP in about 16 us. The ramp then reads every code right at
  every corner (system bench), and the leakage that reaches the fan-out
  at fast_hot falls from 60.9 to 43.2 nA. The sign bench still steps 11 us
  after the ramp, before the bias has settled, and reads three wrong
  signs at slow_cold (records, absolute-value rows, attempt 8).

44. CI over its CPU budget
==========================

What failed
  A full CI run took 168 CPU minutes against the 150 that let it land on
  two cores (``.ci/run`` in a clean clone, 8 cores).

Cause
  Three costs that no row reads:

  * The drawn core's netlist holds 200 dummy devices, the rings of the
    ladder and DAC arrays, each with drain, gate, source and bulk on one
    supply. They are a fifth of the macro's devices, and ngspice evaluates
    every one at every Newton iteration.
  * The output flip-flops held their clocks low, so each master latch
    followed every edge and glitch of the encoder. That was a tenth of the
    time points around a 3.3 uA step (decision deck cut to that step,
    typical).
  * Run A of the system bench held its time step to 50 ns, and run B went
    on through the return to zero after the negative ramp, which no sample
    reads.

Fix
  The command benches leave out every MOS device whose four terminals
  share one net. Such a device has no voltage across any terminal pair,
  and the thresholds sweep at typical (schematic blocks, extracted core)
  gives the same node voltages to the last printed digit and the same 3,588 Newton iterations in 16% less CPU
  time. The flip-flops hold their clocks high, which leaves the load on
  each output pin as it was. Run A steps at up to 200 ns and finds the
  same codes, and run B ends with the negative ramp. At typical the
  decision bench then took 540 s, the system bench 312 s and the supply
  bench 142 s, against 873, 608 and 206 s in the CI run (one run each of
  the schematic blocks with the extracted core, up to five benches at
  once). Every decision time moved by 0.1 ns
  at most and the codes not at all. The ladder gate's settling to 1 mV, a
  printed figure read on a slow tail, moved from 2.926 and 2.869 us to
  2.920 and 2.919 us. In the mismatch runs the kit draws each device's
  deviation in netlist order, so the core's devices after the first dummy
  take other draws of the same distribution. Per-sample trips moved, and
  the samples met stayed 7, 3 and none of 20 at typical, slow_cold and
  fast_hot. The next three full CI runs took 117, 128 and 128 CPU
  minutes, 20 to 22 minutes on 8 cores.

45. Trim search without an operating point
==========================================

What failed
  At slow_cold, sample 7, the thresholds bench stopped: the trim search's
  first point, held at 2.5 uA, 27 C and 1.2 V, reached no operating point
  by gmin stepping, source stepping or the transient start (CI run after
  design log 44).

Cause
  The same ill-conditioned start as the sweep's in design log 33. Without
  the dummies the solver takes another path, and this sample's lands
  nowhere; the same deck with the dummies, or with the inputs 0.2% higher,
  converges.

Fix
  The search runs once more on inputs 0.2% higher when its first run
  fails, and reads the trips from the inputs it used, as the sweep
  already did. The thresholds and decision benches print search_retries.

46. Reset test saw unknown outputs at time zero
===============================================

What failed
  The first cut of the reset test read TRIM, HALF and DONE as unknown at
  1 ns, with RST_N low from the start of the run (Icarus, logic bench's
  reset test).

Cause
  RST_N was declared with its low value, so Icarus never saw a falling
  edge, and the asynchronous reset of ``cloq_trim`` waits for one. The
  logic itself resets at its first clock edge, and silicon sees the edge
  as the supply comes up.

Fix
  The test declares RST_N unknown and drives it low at time zero, which is
  a falling edge. Every output is then known at 1 ns, and a copy of the
  logic with HALF left out of the reset fails the test with three unknown
  outputs.

47. CI over its CPU budget on a slower machine
==============================================

What failed
  With the model, logic and flow benches added, clean-clone runs of
  ``.ci/run`` took 175 to 198 CPU minutes against 150, the last, with
  nothing else running, 180 (8 cores, records/ci_time.rst). The revision
  without them had taken 117 to 128 on another machine.

Cause
  The transients of this machine are 1.2 to 1.6 times slower than those of
  the earlier one (supply bench 222 s against 142 s at typical), while its
  DC sweeps are not, and the runs spread by a further tenth with the load
  beside them. The new benches add about 3.5 minutes. Most of the rest is
  the 63 thresholds runs, whose sweeps fall back to gmin stepping from a
  cold start wherever a free comparator flips across a wide step, and the
  decision and system transients, whose time goes to some 90 time points
  at every comparator flip.

Fix
  Partial. The thresholds windows step at most 2.5% out to 20%, which
  takes 13% off the bench over three corners and reads trips beyond 5% to
  1.25%. The KLU solver, trtol of 7, a raised itl2 and a held path for the
  stability bench's operating points saved nothing (records/ci_time.rst).
  The budget stays open in the pending list.

48. Model block run without an operating point
==============================================

What failed
  In the first 200-sample run of the model's block parameters, samples
  22, 29, 32, 43 and 176 gave no figures: the conveyor and fan-out sweep's
  first point, +9 uA, reached no operating point by gmin stepping, source
  stepping or the transient start (``make model-mismatch``, typical).

Cause
  The same ill-conditioned cold start as the thresholds sweep's and the
  trim search's (entries 33 and 45), on the conveyor alone.

Fix
  The block run reruns once on inputs 0.2% higher, and the parameters are
  read at the inputs it used. All 200 samples then gave figures, five of
  them from the rerun, and the model bench prints conveyor_retries.

49. Fan-out mirror conducts at zero gate voltage
================================================



What failed
  With the W/L 4 mirror drawn as two 49/6 um halves, each device carried
  11.7 nA at typical and 197 nA at fast_hot with its gate at VSS (scratch
  DC deck of one device at 0.2 V of VDS). Every input below that current
  leaves the gate line at VSS and pulls X down to a few millivolts, where
  the loop has no gain.

Cause
  The leakage of entry 26, four squares wide. A series stack of short
  pieces has the higher threshold of the short device: twelve 1 um pieces
  carry 2.7 nA at typical and 74 nA at fast_hot at the same W/L and area.

Fix
  Partial. Each mirror device is twelve 49/1 um pieces in series. X is
  regulated down to a few nA at typical and slow_cold. At fast_hot the
  line rests at VSS below about 0.1 uA and X falls to 26 mV at zero input
  (scratch DC deck of ``cloq_bias``, ``cloq_absval`` and ``cloq_fanout``,
  43 nA into X, fast_hot), so the fan-out loop cannot be judged at 0 and
  plus and minus 50 nA there, and a step from idle first recharges X.

50. Bias copies in one wide finger
==================================

What failed
  The drive node's 28/1 um PMOS source on PBA gave 2.4 uA instead of
  14 uA (scratch operating point, typical).

Cause
  The narrow-width effect of entry 2: the 1/1 um bias unit carries more
  than its share of width.

Fix
  Every copy of PBA and NBA in ``cloq_fanout`` is built from 1 um fingers.

51. XREF moved by the summing nodes through NCAS
================================================

What failed
  With XREF taken from a follower on NCAS, the fan-out loop read -130.7
  and -137.7 degrees at plus and minus 0.5 uA (stability bench, typical,
  schematic blocks with the core extracted), while the same block with
  its outputs held at VDD/2 kept 65.9 degrees (scratch loop run,
  typical).

Cause
  At 0.5 uA summing node 1 sits at its trip, where it swings by volts for
  millivolts on the gate line. Its output cascode's gate overlap couples
  that swing into NCAS, and XREF followed NCAS into the error amplifier,
  a second path around the loop.

Fix
  The XREF follower has a gate of its own, a copy of the NCAS diode fed
  from PBA. The loop then holds 61.5 degrees or more at typical
  (stability bench, schematic).

52. Fan-out loop gain at 12 uA
==============================

What failed
  With X as the only integrator and enough capacitance on X to keep 50
  degrees at 12 uA (20 pF), the step from idle to 0.55 uA took 1.2 us at
  typical to bring an output to 90% (scratch step of the fan-out alone,
  typical).

Cause
  The mirror's transconductance grows about twentyfold from 0.5 to 12 uA,
  so the capacitance that places the crossover at 12 uA under the gate
  line pole makes the small step slow.

Fix
  A 1.5/2 um copy of the mirror on the gate line sinks from the drive
  node, which lowers the amplifier's gain as the current grows, and a
  series resistor on the 10 pF MIM capacitor of X adds a zero under the
  crossover at 12 uA. The same step then takes 0.62 us at typical and
  0.40 us at slow_cold, and the loop keeps 50.5 degrees or more at 0.5 and
  12 uA in the scratch loop run.

53. Landed fold error at the lower X level
==========================================

What failed
  The absval bench read 2.03% at typical against 1.08% with the follower
  fan-out, the positive side growing to 2.03% at 12 uA (absval bench,
  typical, schematic).

Cause
  Most likely the landed fold. X now sits at 0.24 to 0.32 V instead of
  up to 0.74 V at 12 uA, so the fold's output XF1 runs at a larger VSD
  than its diode XF0. The negative side, through the cascoded P copy,
  stays within 0.31%.

Fix
  None in ``cloq_fanout``. The pass-stack conveyor of this revision has no
  fold.

54. Smallest steps at slow_cold with the regulated fan-out
==========================================================

What failed
  The step to +0.55 uA decided in 2.98 us and the step to -0.55 uA not
  within its 4 us hold, while every larger step decided within 1.35 us
  (decision bench, slow_cold, schematic blocks with the core extracted).

Cause
  The conveyor. After the positive step IIN stood near 1.0 V for 2.5 us,
  and after the negative one at 0.36 to 0.5 V for 4 us, so up to 0.2 uA
  of the step flowed into the source's 2 MOhm instead of X. X and the gate
  line followed the current that reached X within 0.5 us (the bench's
  transient rerun to 115 us with X, the line and IIN saved, slow_cold).

Fix
  None in ``cloq_fanout``. The same steps failed with the follower
  fan-out (entry 15).

55. Smallest steps at fast_hot from a fallen X
==============================================

What failed
  The steps to +0.55 and -0.55 uA decided in 2.34 and 2.81 us at
  fast_hot, against 1.67 us for the follower fan-out, and every other step
  within 1.85 us (decision bench, fast_hot, schematic blocks with the core
  extracted).

Cause
  At idle the gate line rests at VSS and X near 26 mV (entry 49). A step
  first recharges X, with its 10 pF MIM capacitor, by about 0.25 V from
  the step current less the mirror's 74 nA floor, before the loop
  regulates again.

Fix
  Open. The mirror must be kept out of its floor at 85 C, for example by
  sources lifted off VSS by a leakage replica at hot, or the capacitor
  must not follow X down.
56. Mirror output conductance offsets the third conveyor
========================================================

What failed
  With the branch B mirror XDB to XMB at 1/4 um, IIN sat 4.9 mV above
  VREF at zero input at typical and 13 mV at fast_hot, and XMB carried
  14% more than XDB (scratch operating points of ``cloq_bias`` and
  ``cloq_absval`` with X and XREF held at 0.29 V, schematic).

Cause
  XDB sits at 0.17 V and XMB at the idle level of GN, 0.3 to 0.5 V. The
  kit's weak-inversion output conductance is about 35% per volt even at
  L = 8 um (scratch DC sweep of a 2/8 um mirror at 25 nA, typical), so
  the two branch currents balance only with IIN off VREF. The branch
  devices drained into unequal loads (a diode on one side, VDD or VSS on
  the other) and added to it.

Fix
  Each branch drains through a diode like the other's, and XMB is 12%
  narrower than XDB. The offset at zero input is 0.66 mV at typical,
  1.40 mV at slow_cold and 6.2 mV at fast_hot (scratch copy of the absval
  bench with X held at 0.29 V, schematic). At fast_hot the P pair leaks
  and GP cannot reach its idle level, so the amplifier balances off its
  symmetry point. That part stays open with the rail servo (entry 59).

57. Conveyor loop through the GP buffer at -12 uA
=================================================

What failed
  With GP driven from the amplifier node gpa through an NMOS and a PMOS
  follower, the conveyor's return ratio crossed unity near 15 MHz at
  -12 uA with -28 degrees of margin at typical, and a scratch transient
  of the conveyor held at -12 uA oscillated near 1 MHz with IIN swinging
  between 0.05 and 0.81 V (scratch loop runs and transient, X held at
  0.29 V, schematic).

Cause
  The Miller capacitor from the IIN follower to gpa also closes a loop
  from IIN through gpa, the buffer and the P output back to IIN. At
  12 uA the P output's transconductance puts that loop's crossover above
  the buffer's two poles (ga and GP). With an ideal buffer the same loop
  still held only 3.5 degrees at 89 MHz, so the 210 um2 P units add phase
  of their own there. Neither a stronger output follower, a smaller
  cascode on the P output, nor larger Miller capacitors moved it.

Fix
  A 46 x 46 um MIM capacitor XCBP from gpa to GP. The buffer bootstraps it
  at low frequency, so it adds little to gpa's slewing, and where the
  buffer lags it loads gpa and cuts that path. With the input follower at
  2 uA, the amplifier bias doubled and the Miller capacitors at 20 x
  20 um, the worst conveyor point is -12 uA at 47.3 degrees at fast_hot
  (stability bench, schematic, with the first working cut of the new
  ``cloq_fanout``). At 40 x 40 um it held 46.9, 50.7 and 41.5 degrees at
  typical, slow_cold and fast_hot (same bench).

58. SIGN slow at slow_cold
==========================

What failed
  The sign bench read six wrong signs at slow_cold. SIGN crossed VDD/2
  3.30 and 2.87 us after the steps from zero to +50 and -50 nA, 3.07 us
  after the step from -12 uA to +50 nA and 3.91 us after the step from
  +12 uA to -50 nA, against the 2 us at which the bench reads it (sign
  bench, slow_cold, schematic, with the first working cut of the new
  ``cloq_fanout``).

Cause
  At slow_cold the translinear branches idle near 20 nA, and the level
  shifters leave IIN about 0.1 V below VREF before xs reaches VSS, so the
  drive on GN and gpa grows only a few times. After +12 uA GN must fall
  from about 0.79 V to near VBN less one VGS before XFN can pull gpa
  down, and it falls at about 0.1 V per us. The detector copies then take
  about 1 us more to move detect across the inverter's trip with 25 to
  50 nA. After +12 uA the steps to -50 nA, -0.5 uA and -12 uA read wrong
  as well, because IIN first falls below X (entry 60).

Fix
  Partial. The detector copies are a full pass-stack copy on xr and half a
  P device through a 1 um cascode, and the amplifier bias is doubled. A
  drive on GN that grows once IIN leaves the shifters' range is open: an
  NMOS from GN to IIN gated at VREF leaks 10 to 30 nA per square at
  fast_hot with VGS = 0, and a lower gate never turns on at slow_cold.

59. Rail servo for the P pair
=============================

What failed
  Without a servo the P pair's source is VDD, and at fast_hot a 52 um2 P
  unit conducts 2 nA at VSG = 0, so GP cannot reach the class-AB idle
  level. The absval bench read 6.79%, and 68.9 nA at zero input, at
  fast_hot (schematic, with the new ``cloq_fanout``). Four servos were
  tried on a rail vp for the P pair, output and copy (scratch runs of the
  absval bench with X held at 0.29 V, schematic):

  * A P unit with its gate at VDD into a sink of one sixteenth of a unit
    at VSG = 0, the leakage of like devices as the reference. At typical
    and slow_cold the operating point put vp at 0.77 to 0.88 V.
  * Eight P units into a sink of ten 0.15/10 um NMOS on NBA (0.19 nA at
    typical, 4.2 nA at fast_hot), a flipped follower holding vp. The
    operating points are right at every corner (vp 76 mV below VDD at
    fast_hot, at VDD elsewhere), and with the class-AB idle halved the
    bench read 1.67% and 9.3 nA at fast_hot and 1.59% and 8.9 nA at ff,
    1.08 V, 85 C. In the transient the sensing node follows the supply
    ramp through the replica drains and needs about 15 us to come back at
    fast_hot, and the halved idle made SIGN slower (one wrong sign at
    typical).
  * The same with a 0.15/10 um PMOS clamp on the sensing node: it settles
    5 us after the ramp, but the clamp's own current moves the balance,
    2.80% and 19.8 nA at fast_hot.
  * The replica current mirrored by an NMOS pair: the mirror conducts
    more at VGS = 0 at fast_hot than the replica's reference, and vp
    collapsed.

Cause
  Any NMOS at fast_hot conducts at least 1.5 to 3 nA at VGS = 0 however
  small it is drawn (scratch operating points, 0.15/1 to 1/4 um), which
  sets a floor on every sink, while the P units' own leakage, the only
  tracking reference, falls below junction leakage at 27 C and below.

Fix
  Open. The landed cut has no servo. A servo on this pattern needs a
  sensing node held at VSS until the supply ramp ends, and an idle that is
  halved without slowing SIGN.

60. IIN held below VSS after a full-scale reversal
==================================================

What failed
  On a step from +12 to -12 uA at slow_cold, IIN fell to -11 mV within
  1 us and stayed between 0 and -11 mV for about 3 us, while 11.7 uA
  flowed out of X back into IIN, and it came back within 50 mV of VREF
  only 8.1 us after the edge. GP fell at 5.0 V per us at first and then at
  about 50 mV per us. On the steps up to +12 uA, from zero and from
  -12 uA, GN rose at 18.6 and 22.4 V per us and IIN came back within 0.70
  and 1.14 us, but it peaked at 1.00 and 1.19 V, the latter above VDD
  (scratch transient of ``cloq_bias`` and ``cloq_absval``, X held at
  0.29 V, slow_cold, schematic, capacitor across the GP buffer at
  40 um).

Cause
  The class-AB pair holds GN at VBN less one VGS of XFN, about 0.47 V,
  whatever the input, so once IIN falls below X the pass stack conducts
  backwards and feeds IIN from X. The amplifier cannot see an error that
  large because the IIN level shifter is cut off, and the P side is moved
  only by the branch current.

Fix
  Open, with entry 58.

61. Sign copy on the level of XREF
==================================

What failed
  With the detector's pass-stack copy returning to xr, the follower copy
  of XREF, SIGN stayed low after the step from zero to +50 nA at fast_hot
  and slow_cold (sign bench, schematic, with the first working cut of the
  new ``cloq_fanout``).

Cause
  At zero input the fan-out cut holds X at 0.238 V while XREF is 0.313 V
  at fast_hot, and at 0.212 and 0.231 V at slow_cold. The followers that
  make xr add up to 24 mV more, so the copy saw its source 43 to 59 mV
  above the pass stack's and carried a fraction of its share (scratch
  transient of the sign bench's blocks with X, XREF and xr saved).

Fix
  The copy returns to xs0, a copy of X itself through the same pair of
  followers, which loads X with one gate. The sign bench then reads no
  wrong sign at fast_hot, and at slow_cold six instead of five: SIGN now
  rises after the step to +50 nA there, 3.30 us late, so the step to
  -50 nA that follows must bring it down again (entry 58). The N replica of the class-AB pair stays
  on xr, so its idle is set against a level up to 75 mV above X at zero
  input at fast_hot.


62. Held-node trips fell back to gmin stepping at slow_cold
===========================================================

What failed
  The first cut of the held-node thresholds sweep took 101 s at slow_cold
  against 17 s at typical, with three cold operating points in one sweep,
  one of which failed gmin and source stepping and was found only by the
  transient start (thresholds bench, slow_cold, nominal).

Cause
  The sweep crossed zero on sweep::held_path from the top of the positive
  windows, 10.8 uA, in steps of 1.7, and the conveyor at ss and -20 C does
  not follow steps of several microamperes from the point before.

Fix
  The positive windows are swept downward, so the bridge through zero
  starts from 0.4 uA (trips::path). The sweep then needs one cold start,
  takes 27 s at slow_cold and gives the same trips to the last printed
  digit.

63. Shorter idle before the decision steps changed their times
==============================================================

What failed
  With the idle before each decision step cut from 10 us to 3, 4 or 6 us
  by the size of the step before it, the steps decided up to 81 ns sooner
  at typical (+1.1 uA in 1.064 against 1.145 us, -0.55 uA in 1.659
  against 1.710 us), and the ladder gate no longer settled to 1 mV within
  the hold (decision bench, typical, landed circuit).

Cause
  The landed conveyor returns to its zero-input state slowly. At
  slow_cold, 10 us after the return from +0.55 uA, IIN is still 5 mV below
  VREF and X 4 mV above its level before the first step (scratch decision
  transient, slow_cold). A step that starts before the return is complete
  finds the class-AB stage partly biased and decides sooner, which flatters
  the row.

Fix
  Every step keeps its 10 us of idle. The bench takes the idle from a
  table by the size of the step before, so that a conveyor that recovers
  sooner can take less, once a longer idle leaves the steps' times
  unchanged.

64. Wrong codes after reversals at slow_cold
============================================

What failed
  Two microseconds after each reversal from +3.3 or +9.9 uA to -3.3 or
  -9.9 uA, CODE read 1 or 2 instead of 4 or 7, so reversal_code_errors is
  4 at slow_cold. SIGN was right after every reversal, every level had
  settled by the end of its 6 us, and typical and fast_hot read every code
  right (decision bench at each corner, landed circuit). The codes are
  listed in records/decision_time.rst.

Cause
  The fault of design review DR28: after a reversal to a negative input
  the landed conveyor moves GP with the branch bias alone, at tens of mV
  per microsecond at -20 C.

Fix
  Open. The fix belongs with the conveyor's revision (architecture 4.2),
  and the bench and its row stand as they are.

65. CI over its CPU budget of 100 minutes
=========================================

What failed
  Architecture 4.5 holds CI within 100 CPU minutes once the conveyor's
  revision lands. The last clean-clone run took 180, and with the changes
  below the projection is about 145 (records/ci_time.rst, attempts 4 to
  6).

Cause
  The thresholds bench's free sweep fell back to gmin stepping wherever a
  comparator flipped across a wide step, and the decision and system
  transients spend about 110 time points on every comparator flip. The
  reversals of design review DR28 add about a quarter to the decision
  bench.

Fix
  Partial. The thresholds bench holds every summing node at its own
  comparator's switching level and reads each trip where the holder's
  current passes zero, which takes 30 s a run against 74 s at typical
  with every held trip between the free sweep's points around it. The
  decision bench's idle stays at 10 us (entry 63), and run B of the system
  bench takes a fifth fewer time points with no gain in CPU time. The
  budget stays open.

66. Rail servo against the fan-out at fast_hot
==============================================

What failed
  The rail servo of entry 59 was retried with a clamp of two stacked
  0.15/10 um PMOS diodes from the sensing node rd to VSS and a sink of
  twenty 0.15/10 um NMOS on NBA. With X held at 0.29 V it read 1.59% and
  14.8 nA at zero input at fast_hot, and 1.50% and 13.5 nA at ff, 1.08 V,
  85 C, with vp 115 and 102 mV below VDD. The zero-input current was
  already 15.3 nA from 9 to 10 us after the start (scratch copy of the
  absval bench, schematic). In the absval bench with the fan-out cut
  0aeab2b it read 1.92% and 79.5 nA at zero input at fast_hot, against
  6.79% and 68.8 nA without the servo (absval bench deck at fast_hot with
  the cell substituted, schematic). At typical and slow_cold rd was still
  coupled up from the supply ramp 19 us after the start, so vp sat 12 and
  67 mV below VDD and the zero-input current at typical rose from 6.0 to
  9.8 nA (scratch copy of the absval bench, X held at 0.29 V).

Cause
  With the fan-out in place and the N replica on xr, the current into X
  at zero input stays near 80 nA and GP at 1.14 V in every variant.
  Halving or quartering the class-AB idle, lowering either replica
  current or gating the servo's units at a copy of the GP buffer's top
  level moved the current by less than 3 nA, while GN and X moved
  together by about 30 mV. Returned to xs0, the copy of X, the N replica
  let X drift from 0.18 to 0.12 V between 10 and 19 us. Driven by a
  current source instead of the conveyor, the fan-out held X at 2, 10 and
  56 mV with 5, 20 and 80 nA, far below XREF at 0.313 V (scratch copy of
  the absval bench deck at fast_hot). What sets the 80 nA was not found.
  At typical and slow_cold the sink carries 0.2 nA or less, which cannot
  discharge rd within a run once the ramp has lifted it.

Fix
  Open. The servo is not landed. It must wait for an X level that the
  fan-out holds at small currents, and rd needs a discharge that is active
  only during start-up.

67. Lifted mirror sources with a pole at idle
=============================================

What failed
  With the common source node of the mirror held only by its switch XS
  and the leakage replica, the fan-out loop read 0.2 degrees at zero input
  at fast_hot (scratch loop run of ``cloq_bias`` and ``cloq_fanout``, 3 nA
  into X, loop opened at the follower's gate).

Cause
  At idle XS is saturated at the replica current and the mirror carries a
  few nA, so the node sees a high impedance. The sources of eight mirror
  devices and the drain of XS on that node make a second low pole, and the
  line reaches X mostly through XS.

Fix
  A 40 kOhm rppd from the node to VSS. The zero input point then holds
  72 degrees in the same scratch run and 64.8 degrees in the stability
  bench (fast_hot, schematic). A larger replica current (1.5 times) cut it
  to 45 degrees again.

68. Shorter mirror pieces with the lifted sources
=================================================

What failed
  With six 2 um or four 3 um pieces per mirror device (48 or 32 instances
  instead of 96), the loop had no gain at zero input at typical and held
  47 or 42 degrees at 12 uA (scratch loop run, typical).

Cause
  The shorter pieces leak 6 to 12 nA per device at typical, where the
  replica lifts the sources by only about 10 mV. At 12 uA the shorter
  stack puts the crossover higher (6.3 against 6.0 MHz) at less phase.

Fix
  None. The twelve 1 um pieces are kept.

69. Sweep iterations with the lifted sources
============================================

What failed
  The thresholds bench's sweep deck took 4568 Newton iterations and 52.5 s
  of CPU, against 3322 iterations and 39.0 s with the previous fan-out
  (the bench's own deck rerun alone, typical).

Cause
  A few sweep points no longer converge from their neighbour and fall back
  to gmin stepping. The count is not set by the five added instances. It
  moves between 3482 and 8320 when only the width of XS or the replica
  ratio changes.

Fix
  Open.
