# cloq

cloq is a hard macro on IHP SG13G2 that quantizes one signed residual current
of a focal-plane compression imager. It takes up to plus or minus 12 uA at an
input held at 0.6 V and returns a sign bit and a 3-bit magnitude code against
seven unequal thresholds, 0.5, 1.0, 1.75, 3.0, 4.5, 6.0 and 9.0 uA, the
linear-partition vector quantizer of the dissertation *CMOS imager in 0.18 um
technology for focal-plane image capture and compression* (COPPE/UFRJ, 2013),
section 2.2. It carries its own trim search. The supply is 1.08 to 1.32 V on
sg13_lv MOS, over -20 to 85 C.

```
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
```

A class-AB current conveyor holds IIN at VREF. Current into IIN leaves
through an NMOS pass stack straight into X, the fan-out input, and current
out of IIN is matched by a P copy of the conveyor's P output, which also
feeds X, as in the absolute-value circuit of the same dissertation
(section 3.3). The P output against its copy is the only ratio between the
signs. The P gate line is driven through a follower buffer. A cascoded
NMOS mirror of W/L 4 holds X at a copy of its cascode feet and copies the
magnitude seven times, and each copy meets one branch of a trimmed PMOS
unit ladder on a summing node that drives an inverter pair. Kit cells
encode the thermometer bits. `rtl/cloq_trim.sv` trims the ladder once at
27 C, by successive approximation on each sign of the 3.0 uA threshold,
and holds the code midway between the two. The core (ladder and
comparators) is drawn in Magic by `layout/cloq_core.tcl`.
`model/cloq_model.sv` is a real-number model of the macro whose parameters
come from block simulations, and `doc/datasheet.rst` is the datasheet.

## 1 Results

The table below holds each row of the specification against the figures of
the full `signoff run` of this revision made by `.ci/run` in a clean clone.
A mismatch sample whose trip lies beyond the bench's 20% window counts at
the window's edge, so "20% or more" is a bound.
The conveyor, fan-out, bias and encoder are simulated as schematics with
estimated wire loads, and the core from its extracted layout. The command
benches leave out the core's 200 dummy devices, whose four terminals share a
supply net, so they carry no current (design log 44). Every row
marked open stands in `signoff/pending` with its reason. `signoff run` ended
SIGNOFF OPEN on `signoff/cloq.toml` and SIGNOFF PASS on
`signoff/cloq_core.toml`.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Absolute-value error, 0.5 to 12 uA | 2% | 0.59% | 0.09% | 6.78% | open |
| Absolute-value error below 0.5 uA | 10 nA | 7.5 nA | 2.4 nA | 41.4 nA | open |
| Wrong signs from 50 nA up | 0 | 0 | 6 | 0 | open |
| Smallest loop phase margin | 45 deg | 51.1 | 53.0 | 47.4 | met |
| Threshold error after trim | 4% | 0.85% | 0.42% | 5.67% | open |
| Threshold error after trim, 20 mismatch samples | 4% | 2.50%, 20 met | 3.01%, 20 met | 8.15%, 4 met | open |
| Threshold error before trim, nominal run (printed) | none | 2.32% | 2.85% | 7.06% | stretch |
| Decision time, step to 1.1 x each threshold | 2 us | 1.37 us | 3.65 us | 1.30 us | open |
| Wrong codes or signs 2 us after a reversal (project row) | 0 | 3 | 7 | 3 | open |
| Wrong codes on a ramp rising from 40 nA to 12.5 uA at 3% per us on each sign, typical | 0 | 0 | | | met |
| Wrong codes on a ramp rising from 40 nA to 12.5 uA at 3% per us on each sign, every corner | 0 | 0 | 0 | 0 | met |
| Supply current, 9 uA in | 300 uA | 163.5 uA | | | met |
| Drawn core alone, decision time (cloq_core) | 2 us | 1.12 us | 1.53 us | 0.97 us | met |
| Model transitions against the transistors | 2% | 0.90% | | | met |
| Trim logic bench, failed checks | 0 | 0 of 2,254 | | | met |
| Trim logic reset test, unknown outputs | 0 | 0 | | | met |
| Trim logic flow, routing violations | 0 | 0 | | | met |
| Trim logic flow, setup and hold slack, slow corner | 0 ns | 67.45 and 0.273 ns | | | met |
| Trim logic flow, setup and hold slack, fast corner | 0 ns | 68.94 and 0.116 ns | | | met |

With the benches' input source, 2 MOhm and 200 fF, every loop holds 47.4
degrees or more: the conveyor 51.1, 54.5 and 47.4 degrees at its worst
point, and the fan-out 56.8, 53.0 and 56.4, at typical, slow_cold and
fast_hot. The trim search finds code 17 with HALF set at typical and
fast_hot and code 18 with HALF set at slow_cold (the same code on both
signs). `cloq_trim` in d_cosim (system bench, run A)
finds TRIM 17 with HALF set at every corner, so at slow_cold its two
searches end one code lower than the DC search of the other benches, and
the ramp still reads every code right.
The thresholds bench reads each trip with its summing node held at its
comparator's own switching level, where the holder's current passes zero.
The core is 148,406 um2, with zero DRC errors and an LVS match, and the
planted layout fault fails LVS.

Every open row belongs to the conveyor. At fast_hot its P output and P
copy conduct at zero gate drive, and the source-rail servo that should
hold them off is not built, so 41 nA reaches X at zero input and the sign
asymmetry at 0.5 uA is 4.8%. At slow_cold the amplifier's drive grows only
a few times once IIN leaves the level shifters' range, so SIGN, the
negative steps and the reversals to a negative level are slow. The
sign asymmetry between the two outputs, about 13% sigma in the second
revision, is now 1.25% at 0.5 uA and 0.61% at 3 uA over 20 samples
(absval bench at typical beside the fan-out's first cut,
records/absolute_value.rst, attempt 9). Over the 20 mismatch samples
every threshold now holds 4% after trim at typical and slow_cold, the
worst sample at 2.50% and 3.01%, and 4 samples meet it at fast_hot. Both
circuit faults, the fan-out's output 3 one finger short and the P copy
one unit short, move their rows at typical (7.4% on threshold 3, and
24.9% on a scratch copy), but their rows already fail at fast_hot, so
they stand in `signoff/pending`. The records under `records/` keep every
attempt with its figure and the reason it missed, and
`records/crossed_corners.rst` the crossed corners.

The real-number model, with parameters from the model bench's block runs
at typical, places every code transition within 0.90% of the transistors'.
Outside CI it runs the records of `records/model_transfer.rst`,
`records/model_mismatch.rst` (all 200 mismatch samples within 4%
after trim) and `records/model_fanout_finger.rst`, where the planted
fan-out fault moves the transistors' 1.75 uA trip by 7.4% and the model's
transition with it, within 0.01%. The logic bench runs both searches of `cloq_trim`
around the model over ladder errors of -14 to +14% on both sides of every
code boundary, with 2,254 checks and no failure, and its reset test finds
no unknown output at 569 checkpoints. The planted inversion of the
decision rule fails the bench. The trim logic routes with no violation through
the kit's OpenROAD flow at 10 MHz with a 5% derate, with 67.45 and 68.94 ns
of setup slack and 0.273 and 0.116 ns of hold slack at the slow and fast
corners. `doc/datasheet.rst` gives the same figures with their plots.

## 2 Pins and calibration

The macro has the pins below.

| Pin | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IIN | in, current | Signed input, positive into the pin, plus or minus 12 uA, held at VREF |
| VREF | in, voltage | Input node potential, 0.6 V |
| IMASTER | in, current | 2 uA sourced into the pin, sets every bias |
| SIGN | out | 1 when current flows into IIN |
| CODE[2:0] | out | Number of thresholds below the magnitude, binary |
| CLK | in | Trim clock, 10 MHz |
| RST_N | in | Asynchronous reset: TRIM to 16, HALF and DONE clear, both search codes forgotten |
| START | in | Starts a search on the sign that SIGN shows; clears DONE and HALF |
| LOAD, LOAD_CODE[4:0], LOAD_HALF | in | Applies a stored trim code and half step, sets DONE, ends any search |
| TRIM[4:0], HALF | out | Trim in use; valid for storage while DONE is high |
| DONE | out | Both searches finished, or a code loaded |

Calibration runs at 27 C. With +3.0 uA applied, START is pulsed, and after
one search (640 clock cycles) the input is changed to -3.0 uA and START is
pulsed again; either sign may come first. Each search keeps its sign's code
from 16 down, MSB first, a trial bit staying set while CODE[2] reads 1 after
128 cycles. DONE rises after the second search with 2 x TRIM + HALF =
code+ + code- + 1. TRIM and HALF are stored from the pins and applied later
through LOAD. A second START on the same sign replaces that sign's code, and
a START after DONE begins a new calibration.

## 3 Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, `cloq.spice` the analog top level |
| `rtl/` | trim logic and its d_cosim wrapper |
| `model/` | real-number SystemVerilog model of the macro |
| `flow/` | OpenROAD flow settings, constraints and routed timing script of the trim logic |
| `layout/` | Magic script of the drawn core, and the script of its picture |
| `benches/` | ngspice decks and Tcl command benches; `benches/lib/` their measurements |
| `signoff/` | configurations, the locked limits and the pending list; `signoff/crossings/` the crossed corners |
| `tests/` | unit tests of the measurements, the model and the encoder; planted faults |
| `records/` | attempts at rows still missed, the crossed corners, and the model's records |
| `doc/` | datasheet and its plots, design review table, design log |

## 4 Use

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic 8.3,
Tcl 8.6 with tcllib, the IHP SG13G2 PDK under `PDK_ROOT`,
OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and Yosys, and the
`signoff` command, which judges the design against `signoff/cloq.limits.toml` and
`signoff/cloq_core.limits.toml`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means every failure is listed in
`signoff/pending`.

    make            # whole macro at the typical corner: trim searches, then a ramp of both signs
    make test       # everything CI runs: unit tests, then signoff run on every configuration
    make decision CORNER=slow_cold   # one bench at one corner
    make layout     # the drawn core into build/layout
    make flow       # trim logic through OpenROAD into build/flow, then slack and routing violations
    make crossings  # the crossed corners, outside CI
    make records    # the model's records, outside CI: transfer, 200-sample mismatch, fan-out fault
    make plots      # the datasheet's plots from the last signoff run and the records

The plots need gnuplot (Debian's gnuplot-nox), which CI does not use.

`make` prints the trim codes found and the number of wrong codes.

## 5 CI time

The last full run of `.ci/run` (a clean clone of commit 14d012a beside
shared/, with an empty HOME, on 8 cores with nothing else running) ended
with 15 passed, 0 failed, SIGNOFF OPEN on `signoff/cloq.toml` and SIGNOFF
PASS on `signoff/cloq_core.toml`. Every figure in section 1 is from that
run. It took 92.5 CPU minutes (user plus system of `.ci/run`, which is
`make test` and the package install) and 19 minutes. On the same machine
the supply bench alone takes 178 s at typical, so the run is within the
100 CPU minutes of architecture section 4.5 there. The run before it, of
the same circuit and benches, took 182 CPU minutes on a machine where the
supply bench took 296 s, with a 200-sample model record beside it for
about ten minutes, so a machine as slow as that one would exceed the
budget. `records/ci_time.rst` keeps the seven attempts at shortening CI
and both runs. By the times of its run folders, the decision bench took
about 13 minutes at each corner, the system bench 5 to 6, the 63
thresholds runs about 20 in all, and the stability bench 2 to 3. The
transients spend their time on the comparator flips, some 110 time points
each on the extracted core, and the thresholds runs on their two cold
operating points, which need gmin stepping.
