*------------------------------------------------------------------------------
* cloq_comparator.spice   summing node and inverter pair
*------------------------------------------------------------------------------

.subckt cloq_comparator VDD VSS SUM ABOVE_N

* first inverter
* Long channels put the trip near VDD / 2 at every corner and hold the
* crossover current near 5 uA, with under 30 fF of gate on the summing node.
XN1     mid     SUM     VSS     VSS  sg13_lv_nmos w=0.3u l=1.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1     mid     SUM     VDD     VDD  sg13_lv_pmos w=1.5u l=1u   ad=0.51p  as=0.51p  pd=3.68u ps=3.68u

* second inverter
* 0.5 um long: the kit's Magic generator breaks Metal1 and Via1 spacing on a
* 0.13 um device. The inverter still switches a flip-flop input in under 1 ns.
XN2     ABOVE_N mid     VSS     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP2     ABOVE_N mid     VDD     VDD  sg13_lv_pmos w=1u   l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends cloq_comparator
