* cloq absval bench
*------------------------------------------------------------------------------
* absval.sp   absolute-value error into the fan-out
*------------------------------------------------------------------------------
* The current into cloq_fanout is read through VMEAS. Points from 0.1 to 12 uA
* come from DC sweeps; zero and plus and minus 50 nA from a transient after
* power-up, because the class-AB idle sets them. The offset of IIN at zero
* input is also given as the current it drives through the source's 2 MOhm.

* supplies and bias
VDD     vdd      0      DC {vdd} PWL(0 0 2u {vdd})
VREFS   vref_s   0      DC 0.6 PWL(0 0 2u 0.6)
RVREF   vref_s   vref   1k
IMAST   0        imaster DC 2u PWL(0 0 2u 2u)
RMAST   imaster  0      10meg

* standard signed source
ISIG    vref     iin    DC 0 PWL(0 0 20u 0 20.02u 50n 40u 50n 40.02u -50n)
RSIG    iin      vref   2meg
CSIG    iin      vref   200f

* blocks, the fan-out outputs held at VDD/2, the comparators' trip level
XBIAS   vdd 0 imaster ncas nba pba pcas                         cloq_bias
XABS    vdd 0 vref iin x_a xref sign nba pba ncas pcas          cloq_absval
VMEAS   x_a      x_f    0
XFAN    vdd 0 x_f xref sum1 sum2 sum3 sum4 sum5 sum6 sum7 nba pba ncas pcas cloq_fanout
VSUM1   sum1     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM2   sum2     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM3   sum3     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM4   sum4     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM5   sum5     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM6   sum6     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
VSUM7   sum7     0      DC {vdd/2} PWL(0 0 2u {vdd/2})
CX      x_f      0      50f

* output load, its clock held high
VFFCK   ffclk    vdd    0
XFFS    ffq ffqn ffclk sign vdd vdd 0 sg13g2_dfrbp_1

.control
* small inputs from a transient after power-up
tran 20n 60u 0 200n
meas tran i_zero avg i(vmeas) from=15u to=19.5u
meas tran i_pos  avg i(vmeas) from=35u to=39.5u
meas tran i_neg  avg i(vmeas) from=55u to=59.5u
meas tran v_in_zero avg v(iin) from=15u to=19.5u
meas tran v_ref_zero avg v(vref) from=15u to=19.5u
meas tran x_zero avg v(x_f) from=15u to=19.5u
let small = max(abs(i_zero), max(abs(i_pos - 50n), abs(i_neg - 50n)))
let zero_na = i_zero * 1e9
set small_tran = "$&small"
set zero_na = "$&zero_na"
let pos_50n_na = i_pos * 1e9
let neg_50n_na = i_neg * 1e9
let offset_mv = (v_in_zero - v_ref_zero) * 1e3
let offset_na = (v_in_zero - v_ref_zero) / 2e6 * 1e9
let x_zero_v = x_zero
set pos_50n_na = "$&pos_50n_na"
set neg_50n_na = "$&neg_50n_na"
set offset_mv = "$&offset_mv"
set offset_na = "$&offset_na"
set x_zero_v = "$&x_zero_v"

* DC sweeps, 0.1 to 12 uA in 0.1 uA steps, each sign
* Vectors live in their own plot, so each sweep's worst leaves as a variable.
dc isig 0.1u 12u 0.1u
let level = (vector(length(i(vmeas))) + 1) * 0.1u
let ratio = abs(i(vmeas) / level - 1) * 100
let offset = abs(i(vmeas) - level)
let relative = vecmax(ratio[4, 119])
let absolute = vecmax(offset[0, 3])
set relative_pos = "$&relative"
set absolute_pos = "$&absolute"
let pos_0p5 = i(vmeas)[4]
let pos_3 = i(vmeas)[29]
let pos_9 = i(vmeas)[89]
set pos_0p5 = "$&pos_0p5"
set pos_3 = "$&pos_3"
set pos_9 = "$&pos_9"
let pos_0p5_na = pos_0p5 * 1e9
let x_12_v = v(x_f)[119]
set pos_0p5_na = "$&pos_0p5_na"
set x_12_v = "$&x_12_v"

dc isig -0.1u -12u -0.1u
let level = (vector(length(i(vmeas))) + 1) * 0.1u
let ratio = abs(i(vmeas) / level - 1) * 100
let offset = abs(i(vmeas) - level)
let relative = vecmax(ratio[4, 119])
let absolute = vecmax(offset[0, 3])

* sign asymmetry, |X(+I)| / |X(-I)| - 1
let asym_0p5_pct = (abs($pos_0p5) / abs(i(vmeas)[4]) - 1) * 100
let asym_3_pct = (abs($pos_3) / abs(i(vmeas)[29]) - 1) * 100
let asym_9_pct = (abs($pos_9) / abs(i(vmeas)[89]) - 1) * 100

let neg_0p5_na = i(vmeas)[4] * 1e9
let x_m12_v = v(x_f)[119]
let error_pct = max(relative, $relative_pos)
let error_small_na = max(max(absolute, $absolute_pos), $small_tran) * 1e9
echo "zero_na = $zero_na"
echo "pos_50n_na = $pos_50n_na"
echo "neg_50n_na = $neg_50n_na"
echo "pos_0p5_na = $pos_0p5_na"
echo "neg_0p5_na = $&neg_0p5_na"
echo "offset_mv = $offset_mv"
echo "offset_na = $offset_na"
echo "x_zero_v = $x_zero_v"
echo "x_12_v = $x_12_v"
echo "x_m12_v = $&x_m12_v"
echo "error_pct = $&error_pct"
echo "error_small_na = $&error_small_na"
echo "asym_0p5_pct = $&asym_0p5_pct"
echo "asym_3_pct = $&asym_3_pct"
echo "asym_9_pct = $&asym_9_pct"
.endc
.end
