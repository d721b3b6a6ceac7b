===========================================
cloq signed current quantizer, IHP SG13G2
===========================================

1 Description
=============

cloq is a hard macro that quantizes one signed residual current of a
focal-plane compression imager. An input of up to plus or minus 12 uA,
held at 0.6 V, becomes a sign bit and a 3-bit magnitude code against seven
unequal thresholds, 0.5, 1.0, 1.75, 3.0, 4.5, 6.0 and 9.0 uA, the
linear-partition vector quantizer of the dissertation *CMOS imager in
0.18 um technology for focal-plane image capture and compression*,
section 2.2. The macro carries its own trim search, which sets the
threshold ladder once at 27 C. It runs from 1.08 to 1.32 V on sg13_lv MOS,
over -20 to 85 C.

A class-AB current conveyor holds IIN at VREF. Current into IIN leaves
through an NMOS pass stack straight into X, the fan-out input. Current out
of IIN is supplied by the conveyor's P output, and a P copy of that output
feeds the same magnitude into X, so the P output against its copy is the
only ratio between the signs. The P gate line is driven through a follower
buffer, and a sign detector compares a small copy of the pass stack with
part of a P device. The fan-out is a cascoded NMOS mirror of W/L 4 that
copies the magnitude seven times. A PMOS-pair amplifier drives a follower
on its gate line and regulates X to XREF, a copy of the cascode feet, and
the mirror sources sit on a node that a leakage replica lifts at hot. Each
copy meets one branch of a trimmed PMOS unit ladder on a high-impedance
summing node that drives an inverter pair, and kit cells encode the seven
thermometer bits into CODE[2:0]. The ladder and the comparators form the
drawn core.

::

                VREF        VDD
                 |           |
   IIN --+--[ cloq_absval ]--+-- X --[ cloq_fanout ]== 7 copies ==+
         |   class-AB loop   |  (pass stack: +, P copy: -)        |
         |   sign detector --+-- SIGN                             v
         |                                  +---------- cloq_core ---------------+
   IMASTER --[ cloq_bias ]-- bias lines --> | cloq_ladder: trim DAC, 103+8 units |
                                            | 7 x cloq_comparator (node, inv x2) |
                                            +----------------+-------------------+
                                                             | ABOVE_N[7:1]
                                                [ cloq_encoder ] -- CODE[2:0]
                                                             | CODE[2], SIGN
   CLK RST_N START LOAD LOAD_CODE LOAD_HALF --[ cloq_trim ]-- TRIM[4:0], HALF, DONE

2 Pins
======

The macro has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IIN
     - in, current
     - Signed input, positive into the pin, plus or minus 12 uA, held at
       VREF. The figures of section 5 hold for a source of 2 MOhm and
       200 fF.
   * - VREF
     - in, voltage
     - Input node potential, 0.6 V, gate load only
   * - IMASTER
     - in, current
     - 2 uA sourced into the pin, which sets every bias and the ladder
   * - SIGN
     - out
     - 1 when current flows into IIN
   * - CODE[2:0]
     - out
     - Number of thresholds below the magnitude, binary
   * - CLK
     - in
     - Trim clock, 10 MHz
   * - RST_N
     - in
     - Asynchronous reset: TRIM to 16, HALF and DONE clear, both search
       codes forgotten
   * - START
     - in
     - Starts a search on the sign that SIGN shows, and clears DONE and HALF
   * - LOAD, LOAD_CODE[4:0], LOAD_HALF
     - in
     - Applies a stored code and half step, sets DONE, ends any search
   * - TRIM[4:0], HALF
     - out
     - Trim in use, valid for storage while DONE is high
   * - DONE
     - out
     - Both searches finished, or a code loaded

3 Quantization
==============

The code counts the thresholds that the input magnitude exceeds, so CODE
reads 0 below 0.5 uA and 7 above 9.0 uA on either sign. SIGN is 1 for
current into IIN and is specified from 50 nA. Both outputs are
continuous-time and settle within the decision time of section 6 after a
step from zero to 1.1 times a threshold. At fast_hot, a positive input
that falls from above threshold 1 to just below its 8% band is read one
code high for longer than the decision time. The benches ramp the supply
over 2 us and apply their first input 10 us later. At slow_cold SIGN
settles only 2.9 to 4.0 us after a step to plus or minus 50 nA
(section 11).

The ladder current is set by the trim DAC,

   I_ladder = I_MASTER x (0.840 + 0.01 x TRIM + 0.005 x HALF),

so codes 0 to 31 span -16 to +15% in 1% steps, code 16 with HALF clear is
nominal, and HALF adds half a step.

4 Trim and calibration
======================

The trim is found once, at 27 C, and held at every corner. With RST_N high
and CLK running, +3.0 uA is applied to IIN and START is pulsed. The search
runs 128 clock cycles a bit from code 16, MSB first, and keeps a trial bit
while CODE[2] reads 1, that is, while the input still exceeds the 3.0 uA
threshold. After one search (640 cycles, 64 us at 10 MHz) the input is
changed to -3.0 uA and START is pulsed again. Either sign may come first,
and each START searches on the sign that SIGN shows.

Once both signs have a code, DONE rises and the code is held midway
between them:

   2 x TRIM + HALF = code+ + code- + 1,

so each sign keeps half of the remaining asymmetry. TRIM[4:0] and HALF are
read while DONE is high and stored off the macro. At later power-ups the
stored values are applied through LOAD_CODE and LOAD_HALF with a LOAD
pulse, which sets DONE and ends any search. LOAD has priority over START.
A second START on the same sign replaces that sign's code, and a START
after DONE begins a new calibration with both codes forgotten.

5 Electrical characteristics
============================

Every figure below comes from the full ``signoff run`` made by the
clean-clone CI run recorded in the README, section 5, unless its row names
another run. The conveyor, fan-out, bias and encoder are simulated as
schematics with junction areas and estimated wire loads, and the core
(ladder and comparators) from its extracted layout. The corners are
typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -20 C, worst-case
passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives), and the
mismatch run holds 20 fixed seeds at each corner. IIN is driven by an
ideal current in parallel with 2 MOhm and 200 fF, returned to VREF, and
IMASTER by 2 uA in parallel with 10 MOhm.

The table below gives every row of the specification with its limit, its
typical figure and its worst figure with the corner where it occurs.

.. list-table::
   :header-rows: 1
   :widths: 26 9 10 17 20 18

   * - Parameter
     - Limit
     - Typical
     - Worst (corner)
     - Source
     - Status
   * - Absolute-value error, 0.5 to 12 uA, both signs
     - 2%
     - 0.59%
     - 6.78% (fast_hot), 0.09% (slow_cold)
     - absval bench, schematic
     - not met
   * - Absolute-value error below 0.5 uA
     - 10 nA
     - 7.5 nA
     - 41.4 nA (fast_hot), 2.4 nA (slow_cold)
     - absval bench, schematic
     - not met
   * - Wrong signs, inputs of 50 nA or more
     - 0
     - 0
     - 6 (slow_cold), 0 (fast_hot)
     - sign bench, schematic
     - not met
   * - Smallest loop phase margin
     - 45 deg
     - 51.1 deg
     - 47.4 deg (fast_hot), 53.0 deg (slow_cold)
     - stability bench, schematic
     - met
   * - Threshold error after trim
     - 4%
     - 0.85%
     - 5.67% (fast_hot), 0.42% (slow_cold)
     - thresholds bench, extracted core
     - not met
   * - Threshold error after trim, 20 mismatch samples
     - 4%
     - 20 of 20 met, worst 2.50%
     - 4 of 20 met (fast_hot), worst 8.15%; 20 of 20 (slow_cold), worst
       3.01%
     - thresholds bench, extracted core
     - not met
   * - Threshold error before trim, code 16, nominal run
     - printed
     - 2.32%
     - 7.06% (fast_hot), 2.85% (slow_cold)
     - thresholds bench, extracted core
     - printed
   * - Decision time, step from zero to 1.1 x threshold
     - 2 us
     - 1.37 us
     - 3.65 us (slow_cold), 1.30 us (fast_hot)
     - decision bench, extracted core
     - not met
   * - Wrong codes or signs 2 us after a reversal
     - 0
     - 3
     - 7 (slow_cold), 3 (fast_hot)
     - decision bench, extracted core
     - not met
   * - Wrong codes on a ramp whose magnitude rises from 40 nA to
       12.5 uA at 3% per us on each sign, trim set, typical
     - 0
     - 0
     - typical only
     - system bench, extracted core
     - met
   * - Wrong codes on a ramp whose magnitude rises from 40 nA to
       12.5 uA at 3% per us on each sign, trim set, every corner
     - 0
     - 0
     - 0 (every corner)
     - system bench, extracted core
     - met
   * - Supply current, 9 uA in
     - 300 uA
     - 163.5 uA
     - typical only
     - supply bench, schematic
     - met
   * - Model transitions against the transistors
     - 2%
     - 0.90%
     - typical only
     - model bench, model against schematic blocks and extracted core
     - met
   * - Decision time of the drawn core alone
     - 2 us
     - 1.12 us
     - 1.53 us (slow_cold), 0.97 us (fast_hot)
     - core bench (``cloq_core.toml``), extracted core
     - met

The loop margin holds for that source of 2 MOhm and 200 fF. A source of
higher resistance or capacitance can leave the conveyor's loop below
45 degrees.

The thresholds bench holds every summing node at its own comparator's
switching level, so no comparator flips during the sweep, and reads each
trip where the current into the holder passes zero. A mismatch sample
whose trip lies beyond the bench's 20% window is counted at the window's
edge, so "20% or more" is a bound. The worst threshold error before trim
over the mismatch samples is 11.43% (fast_hot). The two searches find code 17
on both signs at typical and fast_hot and code 18 on both signs at
slow_cold, so the code held is TRIM 17 with HALF set, or TRIM 18 with HALF
set at slow_cold. The system bench's search by ``cloq_trim`` in d_cosim
finds TRIM 17 with HALF set at every corner, one code lower than the DC
search at slow_cold, and its ramp reads every code right.

The absval bench reads the current into X, the fan-out input, with the
fan-out outputs held at VDD/2. For the nominal run it prints the sign
asymmetry, positive against negative current into X at the same
magnitude, and the current into X at zero and small inputs, as below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Asymmetry, 0.5 uA
     - Asymmetry, 3 uA
     - Asymmetry, 9 uA
     - Into X, zero input
     - Into X, +50 nA
     - Into X, -50 nA
     - Into X, +0.5 uA
     - Into X, -0.5 uA
   * - typical
     - +0.37%
     - +0.06%
     - +0.00%
     - 7.5 nA
     - 53.9 nA
     - 52.2 nA
     - 502.9 nA
     - 501.1 nA
   * - slow_cold
     - +0.02%
     - -0.03%
     - -0.05%
     - 2.4 nA
     - 50.3 nA
     - 49.7 nA
     - 499.7 nA
     - 499.5 nA
   * - fast_hot
     - +4.84%
     - +0.89%
     - +0.30%
     - 41.4 nA
     - 86.2 nA
     - 64.2 nA
     - 533.9 nA
     - 509.3 nA

The same runs give the offset of IIN from VREF at zero input, also as the
current it drives through the input source's 2 MOhm, and the level of X,
which the fan-out regulates to XREF, in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIN - VREF, zero input
     - As a current
     - X, zero input
     - X, +12 uA
     - X, -12 uA
   * - typical
     - -0.24 mV
     - -0.12 nA
     - 0.252 V
     - 0.324 V
     - 0.324 V
   * - slow_cold
     - +0.65 mV
     - +0.32 nA
     - 0.226 V
     - 0.311 V
     - 0.312 V
   * - fast_hot
     - +5.61 mV
     - +2.81 nA
     - 0.282 V
     - 0.352 V
     - 0.352 V

.. figure:: plot_mismatch.png

   Worst threshold error after trim of each mismatch sample at each
   corner (thresholds bench with held summing nodes, CI run, schematic
   blocks with the core extracted, plotted by ``doc/plots.tcl``). A sample
   at 20% lies at the window's edge or beyond. The dashed line is the 4%
   limit.

6 Decision timing
=================

Each step rises from zero to 1.1 times one nominal threshold after 10 us
of idle and is held 4 us, and the decision time runs from the start of its
20 ns edge to the comparator output at VDD/2. The table gives the time of
every step in us (decision bench, CI run, extracted core).

.. list-table::
   :header-rows: 1

   * - Step
     - typical, +
     - typical, -
     - slow_cold, +
     - slow_cold, -
     - fast_hot, +
     - fast_hot, -
   * - 0.55 uA
     - 0.90
     - 1.37
     - 1.27
     - 3.65
     - 1.00
     - 0.87
   * - 1.1 uA
     - 0.67
     - 1.03
     - 0.65
     - 1.59
     - 0.87
     - 0.83
   * - 1.925 uA
     - 0.75
     - 0.99
     - 0.82
     - 1.45
     - 0.93
     - 1.00
   * - 3.3 uA
     - 0.74
     - 1.01
     - 0.75
     - 1.56
     - 0.93
     - 1.17
   * - 4.95 uA
     - 0.65
     - 1.03
     - 0.64
     - 1.72
     - 0.92
     - 1.28
   * - 6.6 uA
     - 0.56
     - 0.96
     - 0.36
     - 1.89
     - 0.88
     - 1.30
   * - 9.9 uA
     - 0.38
     - 0.77
     - 0.39
     - 2.09
     - 0.74
     - 1.26

Every step decides within its hold at every corner. At typical and
slow_cold the negative steps are the slower ones, because current out of
IIN reaches X only once the amplifier has moved GP and the P copy. At
slow_cold they take 1.45 to 3.65 us, and the steps to -0.55 and -9.9 uA
miss the 2 us limit. The core alone decides within 1.53 us at every
corner, so the excess belongs to the conveyor.

The same transient reverses the input between 1.1 times thresholds 4 and
7 of either sign (plus and minus 3.3 and 9.9 uA), each of the eight
reversals once, and reads CODE and SIGN 2 us after each 20 ns edge. Each
level is held 6 us. The codes read are listed below, with the right code
in the second column. A reversal counts once for a wrong code and once
for a wrong sign.

.. list-table::
   :header-rows: 1

   * - Reversal
     - Right code
     - typical
     - slow_cold
     - fast_hot
   * - +3.3 to -3.3 uA
     - 4
     - 3
     - 0, SIGN wrong
     - 3
   * - -3.3 to +9.9 uA
     - 7
     - 7
     - 7
     - 7
   * - +9.9 to -9.9 uA
     - 7
     - 6
     - 0, SIGN wrong
     - 6
   * - -9.9 to +3.3 uA
     - 4
     - 4
     - 4
     - 4
   * - +3.3 to -9.9 uA
     - 7
     - 7
     - 0
     - 7
   * - -9.9 to +9.9 uA
     - 7
     - 7
     - 7
     - 7
   * - +9.9 to -3.3 uA
     - 4
     - 3
     - 0, SIGN wrong
     - 3
   * - -3.3 to +3.3 uA
     - 4
     - 4
     - 4
     - 4
   * - Wrong codes and signs
     - 0
     - 3
     - 7
     - 3

Every reversal to a positive level reads right at every corner. Three of
the four reversals to a negative level read one code low at typical and
fast_hot, and at slow_cold all four read code 0, three of them with SIGN
still high. One level at slow_cold is still wrong at the end of its 6 us
hold.

.. figure:: plot_decision.png

   Decision time against threshold, both signs, three corners (decision
   bench, CI run, schematic blocks with the core extracted, plotted by
   ``doc/plots.tcl``). The dashed line is the 2 us limit.

7 Supply current
================

The supply current with 9 uA applied is 145.6 uA for current into IIN and
163.5 uA for current out of it, at the typical corner (supply bench, CI
run, schematic). The limit is 300 uA.

8 Real-number model
===================

``model/cloq_model.sv`` is a real-number SystemVerilog model of the analog
macro. Its input is the signed current in A and the trim pins, and its
outputs are SIGN and CODE[2:0]. It computes the current into X,

   X = gain+ x IIN + I0 for IIN > 0, and gain- x (-IIN) + I0 otherwise,

   output k = ratio k x X,

   branch k = I_k(16) x (dac_gain x (0.840 + 0.01 x TRIM + 0.005 x HALF) + dac_offset),

and sets bit k where output k exceeds branch k. CODE comes from the seven
bits by the encoder's equations. The 19 parameters are read from a file at
the start of the run and are never typed into the model.

The model bench (``benches/model.tcl``) measures the parameters at the
corner from block simulations. The conveyor with the fan-out as its load,
every output held at VDD/2, gives each sign's gain (the mean of
(X - I0) / abs(IIN) over the seven thresholds), I0 at zero input and the
seven ratios at their own thresholds. The drawn core with its bias, every
summing node held at VDD/2, gives the seven branches at code 16 and the
DAC's gain and offset, fitted over codes 0, 16, 16 with HALF, and 31. The
bench then runs the thresholds bench's two searches on the transistors,
finds the model's 14 transitions at that code in Icarus by bisection, and
reads the transistors' 14 trips at the same code with the summing nodes
held, as the thresholds bench does. The parameters of the CI run at
typical are listed below (model bench, CI run, schematic blocks with the
core extracted).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - gain+, gain-
     - 0.99683, 0.99575
   * - I0
     - 7.67 nA
   * - ratio 1 to 7
     - 1.00235, 1.00183, 1.00163, 1.00165, 1.00199, 1.00266, 1.00506
   * - branch 1 to 7 at code 16
     - 0.4924, 0.9849, 1.7236, 2.9547, 4.4320, 5.9094, 8.8641 uA
   * - dac_gain, dac_offset
     - 1.00146, -0.00150

With the code found by the search (TRIM 17, HALF set), every model
transition lies within 0.90% of the transistors' trip, against the 2% of
the specification. The worst is threshold 1 of the negative sign, where
the model reads 0.4931 uA and the transistors 0.4976 uA. The transistors'
trips are interpolated where the held current passes zero, between sweep
points 4% apart within 8% of the nominal and 6% apart beyond. A sweep with
points 0.5% apart gives the same trips within 0.003% at typical.

.. figure:: plot_transfer.png

   Code against input for both signs, signed by SIGN: the model's
   transfer characteristic (``records/model_transfer.csv``, model, from
   ``make records``) with the transistors' trips of the CI run's model
   bench (schematic blocks with the core extracted), typical, plotted by
   ``doc/plots.tcl``.

Three records run on the model outside CI, as make targets whose results
are committed. ``make model-transfer`` writes the model's transfer
characteristic, ``make model-mismatch`` measures the block parameters of
200 mismatch samples at typical and runs each through the model, searches
included (``records/model_mismatch.rst``), and ``make model-finger`` runs
the model bench on a copy with the planted fan-out fault
(``records/model_fanout_finger.rst``). On this revision all 200 samples
hold every threshold within 4% after trim in the model, worst 3.65% and
1.77% on average, and the planted fan-out fault moves the transistors'
positive trip 3 by 7.4%, which the model's transition follows within
0.01%.

9 Trim logic
============

``rtl/cloq_trim.sv`` holds the search. It synchronises CODE[2] and SIGN
through two flip-flops each, and every START runs one successive
approximation from code 16 on the sign that SIGN shows, 128 cycles a bit.

The logic bench (``benches/logic.tcl``) runs ``cloq_trim`` in Icarus in a
closed loop around the model. It runs both searches in both orders over
ladder gain errors from -14% to +14%, on both sides of every code boundary
in that range (0.01% either side), with sign asymmetries of 0, +1.3% and
-1.7%, and at the rails of the code. It then runs the START, LOAD and
reset sequences: a repeated sign, LOAD during either search, START after
LOAD, LOAD over START, and reset. The code that each search must find
comes from a second copy of the model, read at every trial code, and a
failed check prints what it expected and what it saw. The reset test drives every input unknown during reset and
counts output bits that are X or Z after reset and after each sequence.
The flow bench (``benches/flow.tcl``) takes ``cloq_trim`` through the
kit's stock OpenROAD flow (``flow/config.mk``) at 10 MHz with a 5% derate
on cells and nets, routes it, and times the routed design at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries one corner at a time,
with parasitics extracted from the routed wires.

The results of the CI run are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Failed checks of the logic bench
     - 0
     - 0 of 2,254
   * - Outputs unknown after reset and after each sequence
     - 0
     - 0 at 569 checkpoints
   * - Routing violations after detailed routing
     - 0
     - 0
   * - Setup slack, slow corner
     - 0 ns or more
     - 67.45 ns
   * - Hold slack, slow corner
     - 0 ns or more
     - 0.273 ns
   * - Setup slack, fast corner
     - 0 ns or more
     - 68.94 ns
   * - Hold slack, fast corner
     - 0 ns or more
     - 0.116 ns

The planted fault ``tests/faults/trim_rule.patch`` inverts the search's
decision rule, and the logic bench fails on it.

10 Layout
=========

The core, the ladder with its trim DAC and the seven comparators, is drawn
in Magic by ``layout/cloq_core.tcl``. The ladder units form a
common-centroid array with one orientation and a dummy ring, with the
reference units at the centre, the DAC units in an array of their own and
the comparators in a row. The core measures 148,406 um2, with no DRC error
in the kit's deck and an LVS match against ``cells/cloq_core.spice``
(``cloq_core.toml``, CI run). The conveyor, fan-out, bias and encoder are
not drawn yet.

.. figure:: cloq_core_layout.png

   The drawn core (``layout/cloq_core_png.py`` from the core's GDS).

11 Known limits
===============

The rows below are not met. Each stands in ``signoff/pending`` with its
reason, and ``records/`` keeps every attempt with its figure and the reason
it missed. Every one of them is set by the conveyor, ``cloq_absval``. Its P
units leak at 85 C, its drive at -20 C is slow once IIN leaves the range
of its level shifters, and at every corner a reversal to a negative input
leaves the code low 2 us after the edge.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Row
     - Worst figure
     - Reason
   * - Absolute-value error
     - 6.78% (fast_hot)
     - At 85 C the P units conduct at zero VSG, and GP cannot reach the
       class-AB idle level. The positive side then reads 533.9 nA at
       +0.5 uA against 509.3 nA at -0.5 uA. A rail servo for the P pair
       cut the zero-input current to 15 nA with X held at a fixed level,
       but not with the fan-out in place, and was not landed
       (``records/absolute_value.rst``, attempts 9 and 10).
   * - Absolute-value error below 0.5 uA
     - 41.4 nA (fast_hot)
     - The same leakage, which leaves 41.4 nA in X at zero input.
   * - Wrong signs
     - 6 (slow_cold)
     - The amplifier's drive grows only a few times once IIN leaves the
       level shifters' range, so SIGN crosses 2.9 to 4.0 us after each
       50 nA step, later than the bench's 2 us. After +12 uA, IIN first
       falls below X and the pass stack conducts backwards, so the steps
       to -50 nA, -0.5 uA and -12 uA read wrong as well (design log 58
       and 60).
   * - Threshold error after trim
     - 5.67% (fast_hot)
     - Threshold 1 of the positive sign trips at 0.4717 uA, 5.0% below
       the negative one, from the conveyor's leakage and sign asymmetry
       at 85 C. The previous fan-out gives the same trips there
       (``records/threshold_error.rst``, attempt 6).
   * - Decision time
     - 3.65 us (slow_cold)
     - At -20 C every negative step takes 1.45 us or more, and the steps
       to -0.55 and -9.9 uA take 3.65 and 2.09 us. Current out of IIN
       reaches X only after the amplifier has moved GP, and its drive at
       slow_cold grows only a few times once IIN leaves the level
       shifters' range (``records/decision_time.rst``, attempt 5).
   * - Wrong codes or signs after a reversal
     - 7 (slow_cold), 3 (typical and fast_hot)
     - Every wrong reading follows a reversal from a positive to a
       negative level (section 6). There IIN falls below X and the pass
       stack conducts backwards until GP has moved, which design log 60
       found slow at slow_cold.
   * - Threshold error with mismatch
     - 4 of 20 samples met at fast_hot, worst 8.15%
     - The nominal run at fast_hot already reads 5.67%, from the leakage
       above.

Over 20 samples of the absval bench at typical the sign asymmetry of this
conveyor has a sigma of 1.25%, 0.61% and 0.44% at 0.5, 3 and 9 uA, and
the offset of IIN a sigma of 3.56 mV (1.78 nA), several times the 0.7 nA
of the error budget (``records/absolute_value.rst``,
attempt 9, beside the first cut of the present fan-out).

The planted faults on the fan-out (one finger short on output 3) and on
the P copy (one of its four units left out) cannot show while their rows
already fail at fast_hot.

The crossed corners were run with ``make crossings`` (absval and
thresholds benches, schematic blocks with the core extracted). Four of the
eight miss an absolute-value row, as the table below shows, and only ff at
1.08 V and 85 C misses the threshold row. ss at 1.32 V and -20 C, sf,
and tt with either set of passives meet every row, with 7.8 nA or less
below 0.5 uA and 0.88% or less after trim.

.. list-table::
   :header-rows: 1

   * - Crossed corner
     - Absolute-value error
     - Below 0.5 uA
     - Threshold error after trim
   * - ff, 1.08 V, 85 C
     - 6.28%
     - 37.9 nA
     - 5.60%
   * - ff, 1.32 V, -20 C
     - 1.67%
     - 19.9 nA
     - 2.01%
   * - fs, 1.20 V, 27 C
     - 1.33%
     - 16.4 nA
     - 1.40%
   * - ss, 1.08 V, 85 C
     - 0.78%
     - 14.3 nA
     - 1.07%
