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

11. Series stacks that stall the DC sweep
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

12. Wide single fingers in the PSP model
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

13. Long NMOS conduct at zero VGS at fast_hot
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

14. Fold follower sets a floor on the fold current
==================================================

What failed
  With the fold gate line driven by an NMOS follower from the fold input
  node, 0.40 uA reached the fan-out at zero input (scratch DC deck as in
  entry 13, typical, schematic).

Cause
  The input node cannot rise above VDD, so the follower's VGS is the least
  VSG the fold can have.

Fix
  The fold stays diode-connected. Its gate line still needs a drive that
  adds no floor, for example one that acts only while the line slews.

15. Fan-out input level starves the P copy at slow_cold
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

16. Sign at slow_cold after the restack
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
  entry 13). The idle must be brought back before that drive can land.

17. Conveyor return ratio inverted at low frequency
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

18. Conveyor margin at +12 uA, fast_hot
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
