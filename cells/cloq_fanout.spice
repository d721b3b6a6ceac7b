*------------------------------------------------------------------------------
* cloq_fanout.spice   magnitude fan-out mirror, seven copies
*------------------------------------------------------------------------------

.subckt cloq_fanout VDD VSS X XREF OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 NBA PBA NCAS PCAS

* XREF, PBA and PCAS are not used. X sits one follower VGS above the gate
* line, so the loop has a single integrator on X.

*==============================================================================
* Matched mirror
*==============================================================================

* bottom devices, two series halves each
* Each W/L = 1 device of 400 um2 is split into two 10 um halves to stay inside
* the model's fitted length. Every half is its own instance.
XM0A  foot0  gate  mid0  VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u    $ input; 400 um2 per output for matching, W/L 1 for headroom at 9 uA
XM0B  mid0   gate  VSS   VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM1A  foot1  gate  mid1  VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM1B  mid1   gate  VSS   VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM2A  foot2  gate  mid2  VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM2B  mid2   gate  VSS   VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM3A  foot3  gate  mid3  VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM3B  mid3   gate  VSS   VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM4A  foot4  gate  mid4  VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM4B  mid4   gate  VSS   VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM5A  foot5  gate  mid5  VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM5B  mid5   gate  VSS   VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM6A  foot6  gate  mid6  VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM6B  mid6   gate  VSS   VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM7A  foot7  gate  mid7  VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u
XM7B  mid7   gate  VSS   VSS  sg13_lv_nmos w=20u l=10u ng=8  ad=3.83p as=3.83p pd=25.6u  ps=25.6u

* low-voltage cascodes
XC0   X      NCAS  foot0 VSS  sg13_lv_nmos w=12u l=0.5u ng=1 ad=4.08p as=4.08p pd=24.7u  ps=24.7u    $ W/L 24 keeps every foot near 0.22 V at 9 uA; short, for a small gate on foot0 and drain on the summing node
XC1   OUT1   NCAS  foot1 VSS  sg13_lv_nmos w=12u l=0.5u ng=1 ad=4.08p as=4.08p pd=24.7u  ps=24.7u
XC2   OUT2   NCAS  foot2 VSS  sg13_lv_nmos w=12u l=0.5u ng=1 ad=4.08p as=4.08p pd=24.7u  ps=24.7u
XC3   OUT3   NCAS  foot3 VSS  sg13_lv_nmos w=12u l=0.5u ng=1 ad=4.08p as=4.08p pd=24.7u  ps=24.7u
XC4   OUT4   NCAS  foot4 VSS  sg13_lv_nmos w=12u l=0.5u ng=1 ad=4.08p as=4.08p pd=24.7u  ps=24.7u
XC5   OUT5   NCAS  foot5 VSS  sg13_lv_nmos w=12u l=0.5u ng=1 ad=4.08p as=4.08p pd=24.7u  ps=24.7u
XC6   OUT6   NCAS  foot6 VSS  sg13_lv_nmos w=12u l=0.5u ng=1 ad=4.08p as=4.08p pd=24.7u  ps=24.7u
XC7   OUT7   NCAS  foot7 VSS  sg13_lv_nmos w=12u l=0.5u ng=1 ad=4.08p as=4.08p pd=24.7u  ps=24.7u

*==============================================================================
* Gate line drive
*==============================================================================

* follower from X to the gate line
XN1   VDD    X     gate  VSS  sg13_lv_nmos w=400u l=0.5u ng=40 ad=69.7p as=69.7p pd=423.9u ps=423.9u $ deep weak inversion for a low VGS, so X stays below 0.9 V at 12 uA and 1.08 V
XN2   gate   NBA   VSS   VSS  sg13_lv_nmos w=28u  l=1u ng=4  ad=5.95p as=5.95p pd=36.7u  ps=36.7u   $ fixed follower bias, about 25 uA

* The follower bias grows with the input through this unmatched copy, because
* the gate line pole has to stay above the loop crossover at 12 uA.
XMA   gate   gate  VSS   VSS  sg13_lv_nmos w=40u  l=10u ng=1 ad=13.6p as=13.6p pd=80.7u  ps=80.7u   $ about 7 x X, wide fingers carry more than the mirror's

* loop compensation on X
XCX   VSS    X     VSS   VSS  sg13_lv_nmos w=24u  l=5u ng=1  ad=8.16p as=8.16p pd=48.7u  ps=48.7u   $ MOS capacitor, about 1.2 pF above 0.4 V; X swings 0.2 V into it on a small step

* wire estimates
Cgate gate   VSS   0.2p
Cin   X      VSS   0.05p

.ends cloq_fanout
