* cloq sign bench
*------------------------------------------------------------------------------
* sign.sp   sign decisions 2 us after each step
*------------------------------------------------------------------------------
* Steps to plus and minus 50 nA, 0.5 uA and 12 uA, first from zero, then from
* the opposite extreme; every level is held 3 us and SIGN is read 2 us in.
* The conveyor drives the fan-out, whose seven outputs are held at the
* comparators' trip level; the summing nodes themselves are the subject of
* the thresholds and decision benches.

* supplies and bias
VDD     vdd      0      DC {vdd} PWL(0 0 2u {vdd})
VREFS   vref_s   0      DC 0.6 PWL(0 0 2u 0.6)
RVREF   vref_s   vref   1k
IMAST   0        imaster DC 2u PWL(0 0 2u 2u)
RMAST   imaster  0      10meg

* standard signed source
ISIG    vref     iin    PWL(
+ 0 0  10u 0  10.02u 0  13u 0
+ 13.02u 5e-08  16u 5e-08  16.02u 0  19u 0
+ 19.02u -5e-08  22u -5e-08  22.02u 0  25u 0
+ 25.02u 5e-07  28u 5e-07  28.02u 0  31u 0
+ 31.02u -5e-07  34u -5e-07  34.02u 0  37u 0
+ 37.02u 1.2e-05  40u 1.2e-05  40.02u 0  43u 0
+ 43.02u -1.2e-05  46u -1.2e-05  46.02u 5e-08  49u 5e-08
+ 49.02u 1.2e-05  52u 1.2e-05  52.02u -5e-08  55u -5e-08
+ 55.02u -1.2e-05  58u -1.2e-05  58.02u 5e-07  61u 5e-07
+ 61.02u 1.2e-05  64u 1.2e-05  64.02u -5e-07  67u -5e-07
+ 67.02u -1.2e-05  70u -1.2e-05  70.02u 1.2e-05  73u 1.2e-05
+ 73.02u -1.2e-05
+ )
RSIG    iin      vref   2meg
CSIG    iin      vref   200f

* blocks, the fan-out outputs held at VDD/2
XBIAS   vdd 0 imaster ncas nba pba pcas                         cloq_bias
XABS    vdd 0 vref iin x xref sign nba pba ncas pcas            cloq_absval
XFAN    vdd 0 x xref sum1 sum2 sum3 sum4 sum5 sum6 sum7 nba pba ncas pcas cloq_fanout
VSUM1   sum1     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM2   sum2     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM3   sum3     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM4   sum4     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM5   sum5     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM6   sum6     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM7   sum7     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
CX      x        0      50f

* output load, its clock held high
VFFCK   ffclk    vdd    0
XFFS    q0 qn0 ffclk sign  vdd vdd 0 sg13g2_dfrbp_1

.control
tran 20n 76u 0 100n
let vsupply = v(vdd)[length(v(vdd)) - 1]
let wrong = 0
meas tran s1 find v(sign) at=15u
let wrong = wrong + ((s1 gt vsupply / 2) ne 1)
meas tran s3 find v(sign) at=21u
let wrong = wrong + ((s3 gt vsupply / 2) ne 0)
meas tran s5 find v(sign) at=27u
let wrong = wrong + ((s5 gt vsupply / 2) ne 1)
meas tran s7 find v(sign) at=33u
let wrong = wrong + ((s7 gt vsupply / 2) ne 0)
meas tran s9 find v(sign) at=39u
let wrong = wrong + ((s9 gt vsupply / 2) ne 1)
meas tran s11 find v(sign) at=45u
let wrong = wrong + ((s11 gt vsupply / 2) ne 0)
meas tran s12 find v(sign) at=48u
let wrong = wrong + ((s12 gt vsupply / 2) ne 1)
meas tran s13 find v(sign) at=51u
let wrong = wrong + ((s13 gt vsupply / 2) ne 1)
meas tran s14 find v(sign) at=54u
let wrong = wrong + ((s14 gt vsupply / 2) ne 0)
meas tran s15 find v(sign) at=57u
let wrong = wrong + ((s15 gt vsupply / 2) ne 0)
meas tran s16 find v(sign) at=60u
let wrong = wrong + ((s16 gt vsupply / 2) ne 1)
meas tran s17 find v(sign) at=63u
let wrong = wrong + ((s17 gt vsupply / 2) ne 1)
meas tran s18 find v(sign) at=66u
let wrong = wrong + ((s18 gt vsupply / 2) ne 0)
meas tran s19 find v(sign) at=69u
let wrong = wrong + ((s19 gt vsupply / 2) ne 0)
meas tran s20 find v(sign) at=72u
let wrong = wrong + ((s20 gt vsupply / 2) ne 1)
meas tran s21 find v(sign) at=75u
let wrong = wrong + ((s21 gt vsupply / 2) ne 0)

* SIGN delay after each 50 nA step
* Taken from the edge's start to the crossing of VDD/2, and zero where SIGN
* was already right at the edge. A crossing that never comes keeps its
* preset of 1 s, so the delay then reads about 1e6 us.
let trip = vsupply / 2
let cross_pos_zero = 1
let cross_neg_zero = 1
let cross_pos_full = 1
let cross_neg_full = 1
let delay_pos_zero_us = 0
let delay_neg_zero_us = 0
let delay_pos_full_us = 0
let delay_neg_full_us = 0
meas tran before_pos_zero find v(sign) at=13u
meas tran before_neg_zero find v(sign) at=19u
meas tran before_pos_full find v(sign) at=46u
meas tran before_neg_full find v(sign) at=52u
if before_pos_zero < trip
  meas tran cross_pos_zero when v(sign)=$&trip rise=1 td=13u
  let delay_pos_zero_us = (cross_pos_zero - 13u) * 1e6
end
if before_neg_zero > trip
  meas tran cross_neg_zero when v(sign)=$&trip fall=1 td=19u
  let delay_neg_zero_us = (cross_neg_zero - 19u) * 1e6
end
if before_pos_full < trip
  meas tran cross_pos_full when v(sign)=$&trip rise=1 td=46u
  let delay_pos_full_us = (cross_pos_full - 46u) * 1e6
end
if before_neg_full > trip
  meas tran cross_neg_full when v(sign)=$&trip fall=1 td=52u
  let delay_neg_full_us = (cross_neg_full - 52u) * 1e6
end
echo "delay_pos_zero_us = $&delay_pos_zero_us"
echo "delay_neg_zero_us = $&delay_neg_zero_us"
echo "delay_pos_full_us = $&delay_pos_full_us"
echo "delay_neg_full_us = $&delay_neg_full_us"
echo "errors = $&wrong"
.endc
.end
