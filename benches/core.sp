* cloq core decision bench
*------------------------------------------------------------------------------
* core.sp   decision time of the drawn core, every summing node stepped
*------------------------------------------------------------------------------
.include cells/cloq_bias.spice

* supplies, VREF and IMASTER
VDD     vdd      0      DC {vdd} PWL(0 0 2u {vdd})
VHALF   half     0      DC {vdd/2}
VREFS   vref_s   0      DC 0.6 PWL(0 0 2u 0.6)
RVREF   vref_s   vref   1k
IMAST   0        imaster DC 2u PWL(0 0 2u 2u)
RMAST   imaster  0      10meg

* bias lines from the kit devices
XBIAS   vdd 0 imaster ncas nba pba pcas cloq_bias

* trim pins at code 16 with HALF high, through 100 Ohm
VT4     t4_s     0      DC {vdd} PWL(0 0 2u {vdd})
VT3     t3_s     0      0
VT2     t2_s     0      0
VT1     t1_s     0      0
VT0     t0_s     0      0
VTH     th_s     0      DC {vdd} PWL(0 0 2u {vdd})
RT4     t4_s     t4     100
RT3     t3_s     t3     100
RT2     t2_s     t2     100
RT1     t1_s     t1     100
RT0     t0_s     t0     100
RTH     th_s     th     100

* standard signed sources, each sinking 1.1 times its branch from 20 us
IS1     sum1     vref   PWL(0 0 20u 0 20.02u 0.55u)
IS2     sum2     vref   PWL(0 0 20u 0 20.02u 1.1u)
IS3     sum3     vref   PWL(0 0 20u 0 20.02u 1.925u)
IS4     sum4     vref   PWL(0 0 20u 0 20.02u 3.3u)
IS5     sum5     vref   PWL(0 0 20u 0 20.02u 4.95u)
IS6     sum6     vref   PWL(0 0 20u 0 20.02u 6.6u)
IS7     sum7     vref   PWL(0 0 20u 0 20.02u 9.9u)
RS1     sum1     vref   2meg
RS2     sum2     vref   2meg
RS3     sum3     vref   2meg
RS4     sum4     vref   2meg
RS5     sum5     vref   2meg
RS6     sum6     vref   2meg
RS7     sum7     vref   2meg
CS1     sum1     vref   200f
CS2     sum2     vref   200f
CS3     sum3     vref   200f
CS4     sum4     vref   200f
CS5     sum5     vref   200f
CS6     sum6     vref   200f
CS7     sum7     vref   200f

* core
XCORE   vdd 0 vref imaster ncas nba pba pcas t4 t3 t2 t1 t0 th
+       sum1 sum2 sum3 sum4 sum5 sum6 sum7
+       above_n1 above_n2 above_n3 above_n4 above_n5 above_n6 above_n7 cloq_core

* output loads, one flip-flop input each, clocks held high
VFFCK   ffclk    vdd    0
XFF1    q1 qn1 ffclk above_n1 vdd vdd 0 sg13g2_dfrbp_1
XFF2    q2 qn2 ffclk above_n2 vdd vdd 0 sg13g2_dfrbp_1
XFF3    q3 qn3 ffclk above_n3 vdd vdd 0 sg13g2_dfrbp_1
XFF4    q4 qn4 ffclk above_n4 vdd vdd 0 sg13g2_dfrbp_1
XFF5    q5 qn5 ffclk above_n5 vdd vdd 0 sg13g2_dfrbp_1
XFF6    q6 qn6 ffclk above_n6 vdd vdd 0 sg13g2_dfrbp_1
XFF7    q7 qn7 ffclk above_n7 vdd vdd 0 sg13g2_dfrbp_1

.control
save v(above_n1) v(above_n2) v(above_n3) v(above_n4) v(above_n5) v(above_n6) v(above_n7) v(half)
tran 10n 24u 0 20n

* Every output must be high before the step. A measure that fails keeps
* the failing value set before it, and signoff voids the run as well.
let vhalf = v(half)[0]
let idle = vector(7)
let times = vector(7)
let k = 0
foreach node above_n1 above_n2 above_n3 above_n4 above_n5 above_n6 above_n7
  let level = 0
  let crossing = 1
  meas tran level min v($node) from=19u to=20u
  meas tran crossing when v($node)=$&vhalf fall=1 from=20u
  let idle[k] = level / (2 * vhalf)
  let times[k] = (crossing - 20.01u) * 1e6
  let k = k + 1
end
let idle_min = vecmin(idle)
let time_max = vecmax(times)

* a comparator low before the step has decided nothing
if idle_min < 0.9
  let time_max = 1000
end
echo "idle_min_fraction = $&idle_min"
let time_1 = times[0]
echo "time_1_us = $&time_1"
let time_2 = times[1]
echo "time_2_us = $&time_2"
let time_3 = times[2]
echo "time_3_us = $&time_3"
let time_4 = times[3]
echo "time_4_us = $&time_4"
let time_5 = times[4]
echo "time_5_us = $&time_5"
let time_6 = times[5]
echo "time_6_us = $&time_6"
let time_7 = times[6]
echo "time_7_us = $&time_7"
echo "time_max_us = $&time_max"
.endc
.end
