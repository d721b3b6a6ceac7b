*------------------------------------------------------------------------------
* cloq_absval.spice   class-AB current conveyor, rectifier and sign
*------------------------------------------------------------------------------

.subckt cloq_absval VDD VSS VREF IIN X XREF SIGN NBA PBA NCAS PCAS

*==============================================================================
* Error amplifier
*==============================================================================

* Translinear class-AB input. Each branch holds an NMOS and a PMOS in series
* between two level shifters, so its current is the shifter bias times
* exp(+-(IIN - VREF) / 2nUT): about 30 nA each at balance, microamperes on a
* step. The balance point is set by symmetry, not by device thresholds.

* input node
XA1    sense  IIN    VSS    rppd         w=0.5u   l=2u                                                           $ series pick-off of IIN

* local bias
XQP0   nq     PBA    qp1    VDD  sg13_lv_pmos w=1u     l=10u         ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ about 30 nA, two in series
XQP1   qp1    PBA    VDD    VDD  sg13_lv_pmos w=1u     l=10u         ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQN    nq     nq     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

* level shifters, VREF and IIN each moved down by one VGS and one VSG
XLN1   VDD    VREF   ls1    VSS  sg13_lv_nmos w=2u     l=2u          ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP1   ls1    vrs    vrs    ls1  sg13_lv_pmos w=4u     l=2u          ad=1.36p as=1.36p pd=8.68u ps=8.68u         $ own well: no body effect, so vrs stays near 0.2 V
XLS1   vrs    nq     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ shifter bias, a copy of nq
XLN2   VDD    sense  ls2    VSS  sg13_lv_nmos w=2u     l=2u          ad=0.68p as=0.68p pd=4.68u ps=4.68u
XLP2   ls2    xs     xs     ls2  sg13_lv_pmos w=4u     l=2u          ad=1.36p as=1.36p pd=8.68u ps=8.68u         $ identical to the VREF shifter
XLS2   xs     nq     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

* branch A pushes GP up when IIN rises
XDA    da     da     VDD    VDD  sg13_lv_pmos w=2u     l=4u          ad=0.68p as=0.68p pd=4.68u ps=4.68u         $ L = 4u: little DIBL, so both mirrors match at low VDS
XBA1   da     sense  sa     VSS  sg13_lv_nmos w=2u     l=2u          ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBA2   VSS    vrs    sa     sa   sg13_lv_pmos w=4u     l=2u          ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMA    GP     da     VDD    VDD  sg13_lv_pmos w=2u     l=4u          ad=0.68p as=0.68p pd=4.68u ps=4.68u

* branch B pulls GN down when IIN falls
XBB1   VDD    VREF   sb     VSS  sg13_lv_nmos w=2u     l=2u          ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBB2   db     xs     sb     sb   sg13_lv_pmos w=4u     l=2u          ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDB    db     db     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB    GN     db     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

*==============================================================================
* Class-AB control
*==============================================================================

* floating pair
* Small, with its replicas, because VBN and VBP charge from 1 to 2 nA after
* power-up: at a quarter of the first size they settle in about 16 us at
* slow_cold instead of 28 us.
XFN    GP     VBN    GN     VSS  sg13_lv_nmos w=0.5u   l=1u          ad=0.17p as=0.17p pd=1.68u ps=1.68u
XFP    GN     VBP    GP     VDD  sg13_lv_pmos w=1u     l=1u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

* replica stacks
* Product law: idle per output unit is I_rep^2 / (4 I_float), about 0.16 nA (N)
* and 0.25 nA (P) here, with I_rep near 1 nA from the stacked PBA copies.
XIRN0  VBN    PBA    irn1   irn1 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ about 1.2 nA, nine in series, each in its own well
XIRN1  irn1   PBA    irn2   irn2 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRN2  irn2   PBA    irn3   irn3 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRN3  irn3   PBA    irn4   irn4 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRN4  irn4   PBA    irn5   irn5 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRN5  irn5   PBA    irn6   irn6 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRN6  irn6   PBA    irn7   irn7 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRN7  irn7   PBA    irn8   irn8 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRN8  irn8   PBA    VDD    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRFN   VBN    VBN    rn     VSS  sg13_lv_nmos w=2u     l=1u          ad=0.68p as=0.68p pd=4.68u ps=4.68u         $ 4x the floating device
XRN    rn     rn     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ one output unit
XIRQ0  rq     PBA    irq1   irq1 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ about 1.2 nA, nine in series, each in its own well
XIRQ1  irq1   PBA    irq2   irq2 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRQ2  irq2   PBA    irq3   irq3 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRQ3  irq3   PBA    irq4   irq4 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRQ4  irq4   PBA    irq5   irq5 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRQ5  irq5   PBA    irq6   irq6 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRQ6  irq6   PBA    irq7   irq7 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRQ7  irq7   PBA    irq8   irq8 sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIRQ8  irq8   PBA    VDD    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRQ    rq     rq     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIRP   VBP    rq     VSS    VSS  sg13_lv_nmos w=1.4u   l=4u          ad=0.476p as=0.476p pd=3.48u ps=3.48u       $ about 2 nA, sets the P idle
XRFP   VBP    VBP    rp     VDD  sg13_lv_pmos w=4u     l=1u          ad=1.36p as=1.36p pd=8.68u ps=8.68u         $ 4x the floating device
XRP    rp     rp     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u         $ one output unit

* start-up clamp
* Until NBA comes up, off is high and both output gates are held in their off
* state. Without it GP lags the supply ramp and both outputs conduct when the
* cascode gates arrive.
XOP0   off    VSS    op1    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ weak pull-up, about 0.1 uA, six in series
XOP1   op1    VSS    op2    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOP2   op2    VSS    op3    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOP3   op3    VSS    op4    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOP4   op4    VSS    op5    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOP5   op5    VSS    VDD    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XON    off    NBA    VSS    VSS  sg13_lv_nmos w=1u     l=1u          ad=0.34p as=0.34p pd=2.68u ps=2.68u         $ overrides it once the bias runs
XOIN   offb   off    VSS    VSS  sg13_lv_nmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u
XOIP   offb   off    VDD    VDD  sg13_lv_pmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN    GN     off    VSS    VSS  sg13_lv_nmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP    GP     offb   VDD    VDD  sg13_lv_pmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u

*==============================================================================
* Output pair and copies
*==============================================================================

* NMOS units of 1u/0.13u: the short device has the highest VGS at idle, which
* keeps the GN drive out of triode

* N output, sinks from IIN
XN00   n0     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN01   n0     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN02   n0     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN03   n0     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN04   n0     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN05   n0     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN06   n0     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN07   n0     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNC0   IIN    NCAS   n0     VSS  sg13_lv_nmos w=32u    l=2u    ng=4  ad=6.8p as=6.8p pd=41.7u ps=41.7u           $ L = 2u: the copy's foot follows its drain 4x less

* N copy into the fold input
XN10   n1     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN11   n1     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN12   n1     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN13   n1     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN14   n1     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN15   n1     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN16   n1     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN17   n1     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNC1   fold   NCAS   n1     VSS  sg13_lv_nmos w=32u    l=2u    ng=4  ad=6.8p as=6.8p pd=41.7u ps=41.7u           $ same as XNC0

* P output, sources into IIN
XP00   p0     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP01   p0     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP02   p0     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP03   p0     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP04   p0     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP05   p0     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP06   p0     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP07   p0     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPC0   IIN    PCAS   p0     VDD  sg13_lv_pmos w=16u    l=0.5u  ng=4  ad=3.4p as=3.4p pd=21.7u ps=21.7u

* P copy into X
XP10   p1     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP11   p1     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP12   p1     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP13   p1     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP14   p1     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP15   p1     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP16   p1     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP17   p1     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPC1   X      PCAS   p1     VDD  sg13_lv_pmos w=16u    l=0.5u  ng=4  ad=3.4p as=3.4p pd=21.7u ps=21.7u

*==============================================================================
* Fold mirror
*==============================================================================

* Diode-connected low-voltage cascode mirror with a cascode gate of its own.
* pcasf sits about 0.45 V below VDD, above PCAS, so that the input cascode
* stays saturated down to about 0.2 uA. Above 5 uA XF0 and XF1 enter triode
* together, at equal drain voltage, so the ratio holds.
XCFP   pcasf  pcasf  VDD    VDD  sg13_lv_pmos w=0.3u   l=8u          ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ about 0.45 V below VDD at 30 nA
XCFN   pcasf  nq     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XF0    f0     fold   VDD    VDD  sg13_lv_pmos w=20u    l=1u    ng=4  ad=4.25p as=4.25p pd=26.7u ps=26.7u
XFC0   fold   pcasf  f0     f0   sg13_lv_pmos w=32u    l=0.5u  ng=4  ad=6.8p as=6.8p pd=41.7u ps=41.7u           $ own well, wide: small VSG change over the range
XF1    f1     fold   VDD    VDD  sg13_lv_pmos w=20u    l=1u    ng=4  ad=4.25p as=4.25p pd=26.7u ps=26.7u
XFC1   X      pcasf  f1     f1   sg13_lv_pmos w=32u    l=0.5u  ng=4  ad=6.8p as=6.8p pd=41.7u ps=41.7u

*==============================================================================
* Sign detector
*==============================================================================

* half-size N and P copies on their own node, 25 nA each at 50 nA in
XN20   n2     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN21   n2     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN22   n2     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN23   n2     GN     VSS    VSS  sg13_lv_nmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP20   p2     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP21   p2     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP22   p2     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP23   p2     GP     VDD    VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNC2   detect NCAS   n2     VSS  sg13_lv_nmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPC2   detect PCAS   p2     VDD  sg13_lv_pmos w=2u     l=0.5u        ad=0.68p as=0.68p pd=4.68u ps=4.68u

* three inversions, SIGN high for current into IIN
XI1N   s1     detect VSS    VSS  sg13_lv_nmos w=0.3u   l=2u          ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ trips within 1 us at 50 nA
XI1P   s1     detect VDD    VDD  sg13_lv_pmos w=0.3u   l=1u          ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI2N   s2     s1     VSS    VSS  sg13_lv_nmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI2P   s2     s1     VDD    VDD  sg13_lv_pmos w=0.6u   l=0.5u        ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI3N   SIGN   s2     VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u       ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI3P   SIGN   s2     VDD    VDD  sg13_lv_pmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u

*==============================================================================
* Compensation
*==============================================================================

* Miller capacitors driven from IIN through a follower, so the feed-forward
* path (a right-half-plane zero at 50 nA and idle) is gone. The follower
* bias sets the margin at 12 uA.
XVF    VDD    sense  xf     VSS  sg13_lv_nmos w=16u    l=1u    ng=2  ad=4.08p as=4.08p pd=25u ps=25u               $ wide for gm at +12 uA, fast_hot
XVS    xf     nq     VSS    VSS  sg13_lv_nmos w=40u    l=4u          ad=13.6p as=13.6p pd=80.68u ps=80.68u       $ about 7 uA, the 1u diode is narrow
XCMP   xf     GP     cap_cmim     w=14u    l=14u
XCMN   xf     GN     cap_cmim     w=14u    l=14u

* wire estimates
CINPUT IIN    VSS    50f
CGP    GP     VSS    30f
CGN    GN     VSS    30f
CFOLD  fold   VSS    100f
CX     X      VSS    50f
CSIGN  detect VSS    10f

.ends cloq_absval
