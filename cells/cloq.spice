*------------------------------------------------------------------------------
* cloq.spice   cloq quantizer macro, analog top level
*------------------------------------------------------------------------------
* The trim logic (rtl/cloq_trim.sv) sits beside this netlist; TRIM and HALF
* arrive here from it and pass through kit buffers to the ladder.

.subckt cloq VDD VSS VREF IIN IMASTER TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF SIGN CODE2 CODE1 CODE0

* bias
XBIAS  VDD VSS IMASTER ncas nba pba pcas                           cloq_bias

* absolute value and sign
XABS   VDD VSS VREF IIN x xref SIGN nba pba ncas pcas              cloq_absval

* fan-out
XFAN   VDD VSS x xref sum1 sum2 sum3 sum4 sum5 sum6 sum7
+      nba pba ncas pcas                                           cloq_fanout

* trim buffers
XBT4   trim4_b TRIM4 VDD VSS sg13g2_buf_1
XBT3   trim3_b TRIM3 VDD VSS sg13g2_buf_1
XBT2   trim2_b TRIM2 VDD VSS sg13g2_buf_1
XBT1   trim1_b TRIM1 VDD VSS sg13g2_buf_1
XBT0   trim0_b TRIM0 VDD VSS sg13g2_buf_1
XBH    half_b  HALF  VDD VSS sg13g2_buf_1

* ladder and comparators
XCORE  VDD VSS VREF IMASTER ncas nba pba pcas
+      trim4_b trim3_b trim2_b trim1_b trim0_b half_b
+      sum1 sum2 sum3 sum4 sum5 sum6 sum7
+      above_n1 above_n2 above_n3 above_n4 above_n5 above_n6 above_n7 cloq_core

* encoder
XENC   VDD VSS above_n1 above_n2 above_n3 above_n4 above_n5 above_n6 above_n7
+      CODE2 CODE1 CODE0                                           cloq_encoder

* wire estimates
CX     x    VSS 50f
CT4    trim4_b VSS 20f
CT3    trim3_b VSS 20f
CT2    trim2_b VSS 20f
CT1    trim1_b VSS 20f
CT0    trim0_b VSS 20f
CTH    half_b  VSS 20f

.ends cloq
