*------------------------------------------------------------------------------
* cloq_bias.spice   master diode, bias lines and cascode gates
*------------------------------------------------------------------------------
* IMASTER is also the master gate line, NB of the trim DAC, joined to the pin
* by a wire: an sg13_lv_nmos of L = 4 um under it carries 2 uA x W / 30 um.
* NBA and PBA are the general bias lines: a device of W = 1 um, L = 1 um
* under either carries 0.5 uA. NCAS and PCAS are the gates of
* every low-voltage cascode. Nothing here is self-biased; IMASTER starts it all.

.subckt cloq_bias VDD VSS IMASTER NCAS NBA PBA PCAS

* master diode, low-voltage cascode
XM0   m0d   IMASTER VSS  VSS sg13_lv_nmos w=30u l=4u ng=4 ad=2.55p as=2.55p pd=32u ps=32u      $ 2 uA, weak inversion, DAC reference width
XM0C  IMASTER NCAS m0d  VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=1.7p pd=12u ps=12u     $ wide so m0d sits near NCAS - 0.2 V
C0    IMASTER VSS  0.2p                                                                          $ gate line wire estimate

* PBA leg from the master
* No cascode here: every cascode gate is made from PBA, so a cascoded leg
* would leave the bias with a second, dead state until leakage starts it.
XM1   PBA   IMASTER VSS  VSS sg13_lv_nmos w=6u l=4u ad=2.04p as=2.04p pd=12.7u ps=12.7u      $ about 0.5 uA at VDS near 0.65 V
XP1   PBA   PBA   VDD  VDD sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u         $ PBA unit, 0.5 uA per 1/1 um

* NBA leg
XP2   NBA   PBA   VDD  VDD sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XN2   NBA   NBA   VSS  VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u         $ NBA unit, 0.5 uA per 1/1 um

* NMOS cascode gate
XP3   NCAS  PBA   VDD  VDD sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XN3   NCAS  NCAS  VSS  VSS sg13_lv_nmos w=0.3u l=6u ad=0.1p as=0.1p pd=1.3u ps=1.3u       $ W/L 1/20: about 0.2 V above a unit's VGS

* PMOS cascode gate
XN4   PCAS  NBA   VSS  VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XP4   PCAS  PCAS  VDD  VDD sg13_lv_pmos w=0.3u l=3u ad=0.1p as=0.1p pd=1.3u ps=1.3u        $ W/L 1/10: about 0.2 V below a unit's VSG

.ends cloq_bias
