* cloq supply bench
*------------------------------------------------------------------------------
* supply.sp   supply current with 9 uA in, both signs
*------------------------------------------------------------------------------
.include cells/cloq.spice

* supplies and bias
VDD     vdd      0      DC {vdd} PWL(0 0 2u {vdd})
VREFS   vref_s   0      DC 0.6 PWL(0 0 2u 0.6)
RVREF   vref_s   vref   1k
IMAST   0        imaster DC 2u PWL(0 0 2u 2u)
RMAST   imaster  0      10meg

* standard signed source, +9 uA then -9 uA
ISIG    vref     iin    PWL(0 0 10u 0 10.02u 9u 40u 9u 40.02u -9u)
RSIG    iin      vref   2meg
CSIG    iin      vref   200f

* macro at code 16 through the trim pins
XDUT    vdd 0 vref iin imaster t4 t3 t2 t1 t0 th sign code2 code1 code0 cloq
VT4     t4       0      DC {vdd} PWL(0 0 2u {vdd})
VT3     t3       0      0
VT2     t2       0      0
VT1     t1       0      0
VT0     t0       0      0
VTH     th       0      0

* output loads, clocks held high
VFFCK   ffclk    vdd    0
XFFS    q0 qn0 ffclk sign  vdd vdd 0 sg13g2_dfrbp_1
XFF2    q1 qn1 ffclk code2 vdd vdd 0 sg13g2_dfrbp_1
XFF1    q2 qn2 ffclk code1 vdd vdd 0 sg13g2_dfrbp_1
XFF0    q3 qn3 ffclk code0 vdd vdd 0 sg13g2_dfrbp_1

.control
tran 20n 70u 0 200n
meas tran i_pos avg i(vdd) from=30u to=39.5u
meas tran i_neg avg i(vdd) from=60u to=69.5u
let idd = max(abs(i_pos), abs(i_neg)) * 1e6
let idd_pos = abs(i_pos) * 1e6
let idd_neg = abs(i_neg) * 1e6
echo "idd_pos_ua = $&idd_pos"
echo "idd_neg_ua = $&idd_neg"
echo "idd_ua = $&idd"
.endc
.end
