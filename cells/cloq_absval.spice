*------------------------------------------------------------------------------
* cloq_absval.spice   class-AB conveyor with pass-stack rectifier
*------------------------------------------------------------------------------

.subckt cloq_absval VDD VSS VREF IIN X XREF SIGN NBA PBA NCAS PCAS

*==============================================================================
* Error amplifier
*==============================================================================

* Translinear class-AB input. Each branch holds an NMOS and a PMOS in series
* between two level shifters, so its current is the shifter bias times
* exp(+-(IIN - VREF) / 2nUT). The balance point is set by symmetry, not by
* device thresholds.

* input node
XA1    sense  IIN    VSS    rppd         w=0.5u   l=2u

* local bias
XQP0   nq     PBA    qp1    VDD  sg13_lv_pmos w=2u     l=10u         ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQP1   qp1    PBA    VDD    VDD  sg13_lv_pmos w=2u     l=10u         ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQN    nq     nq     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

* level shifters
XLN1   VDD    VREF   ls1    VSS  sg13_lv_nmos w=8u     l=2u          ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLP1   ls1    vrs    vrs    ls1  sg13_lv_pmos w=16u    l=2u          ad=5.44p as=5.44p pd=32.68u ps=32.68u       $ own well
XLS1   vrs    nq     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLN2   VDD    sense  ls2    VSS  sg13_lv_nmos w=8u     l=2u          ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLP2   ls2    xs     xs     ls2  sg13_lv_pmos w=16u    l=2u          ad=5.44p as=5.44p pd=32.68u ps=32.68u
XLS2   xs     nq     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Each branch drains through a diode like the other's, so the branch
* devices see equal VDS. XMB is 12% narrower than XDB because its drain
* sits on GN, about 0.25 V above db at idle, and the kit's weak-inversion
* output conductance is about 35% per volt.

* branch A pushes gpa up when IIN rises
XDA    da     da     VDD    VDD  sg13_lv_pmos w=2u     l=4u          ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBA1   da     sense  sa     VSS  sg13_lv_nmos w=8u     l=2u          ad=2.72p as=2.72p pd=16.68u ps=16.68u
XBA2   dc     vrs    sa     sa   sg13_lv_pmos w=16u    l=2u          ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMA    gpa    da     VDD    VDD  sg13_lv_pmos w=2u     l=4u          ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDC    dc     dc     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

* branch B pulls GN down when IIN falls
XBB1   dd     VREF   sb     VSS  sg13_lv_nmos w=8u     l=2u          ad=2.72p as=2.72p pd=16.68u ps=16.68u
XBB2   db     xs     sb     sb   sg13_lv_pmos w=16u    l=2u          ad=5.44p as=5.44p pd=32.68u ps=32.68u
XDD    dd     dd     VDD    VDD  sg13_lv_pmos w=2u     l=4u          ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDB    db     db     VSS    VSS  sg13_lv_nmos w=1u     l=4u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB    GN     db     VSS    VSS  sg13_lv_nmos w=0.88u  l=4u          ad=0.3p as=0.3p pd=2.44u ps=2.44u

*==============================================================================
* Class-AB control
*==============================================================================

* floating pair
XFN    gpa    VBN    GN     VSS  sg13_lv_nmos w=0.5u   l=1u          ad=0.17p as=0.17p pd=1.68u ps=1.68u
XFP    GN     VBP    gpa    VDD  sg13_lv_pmos w=1u     l=1u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

* level of X
* XREF takes gates only, so xr copies it through a PMOS and an NMOS
* follower. The N replica returns its current there.
XXU    VSS    XREF   xu     xu   sg13_lv_pmos w=8u     l=1u    ng=2  ad=1.36p as=1.36p pd=10.68u ps=10.68u
XXUB   xu     PBA    VDD    VDD  sg13_lv_pmos w=1u     l=2u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XXD    VDD    xu     xr     VSS  sg13_lv_nmos w=1u     l=2u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XXDB   xr     NBA    VSS    VSS  sg13_lv_nmos w=1u     l=1u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

* level of X itself for the sign copy
* The fan-out holds X near XREF only once current flows, so the detector
* takes its source level from X, through followers like those of xr.
XSU    VSS    X      su     su   sg13_lv_pmos w=8u     l=1u    ng=2  ad=1.36p as=1.36p pd=10.68u ps=10.68u
XSUB   su     PBA    VDD    VDD  sg13_lv_pmos w=1u     l=2u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSD    VDD    su     xs0    VSS  sg13_lv_nmos w=1u     l=2u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSDB   xs0    NBA    VSS    VSS  sg13_lv_nmos w=1u     l=1u          ad=0.34p as=0.34p pd=2.68u ps=2.68u

* N replica, a pass stack on xr
XIRN   VBN    PBA    VDD    VDD  sg13_lv_pmos w=0.2u   l=10u         ad=0.068p as=0.068p pd=1.08u ps=1.08u
XRFN   VBN    VBN    rn     VSS  sg13_lv_nmos w=10u    l=1u    ng=2  ad=1.7p as=1.7p pd=12.68u ps=12.68u
XRN1   rn     rn     rnm    VSS  sg13_lv_nmos w=20u    l=0.13u ng=2  ad=3.4p as=3.4p pd=22u ps=22u
XRN2   rnm    rn     xr     VSS  sg13_lv_nmos w=20u    l=0.13u ng=2  ad=3.4p as=3.4p pd=22u ps=22u

* P replica
* One P unit whose gate is driven through a scaled copy of the GP
* buffer from its own drain, so the buffer's level shift is inside the
* product law.
XRP    rp     rpg    VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XRBN   VDD    rp     rga    VSS  sg13_lv_nmos w=0.8u   l=1u          ad=0.27p as=0.27p pd=2.28u ps=2.28u
XRBNB  rga    NBA    VSS    VSS  sg13_lv_nmos w=1u     l=5u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRBP   VSS    rga    rpg    rpg  sg13_lv_pmos w=0.8u   l=1u          ad=0.27p as=0.27p pd=2.28u ps=2.28u
XRBPB  rpg    PBA    VDD    VDD  sg13_lv_pmos w=0.8u   l=1u          ad=0.27p as=0.27p pd=2.28u ps=2.28u
XRFP   VBP    VBP    rp     rp   sg13_lv_pmos w=2.5u   l=1u          ad=0.85p as=0.85p pd=5.68u ps=5.68u
XCRP   rp     VSS    cap_cmim     w=12u    l=12u                                                          $ dominant pole of the replica loop
XIRP   VBP    NBA    irp    VSS  sg13_lv_nmos w=0.2u   l=10u         ad=0.068p as=0.068p pd=1.08u ps=1.08u
XIRPC  irp    NBA    VSS    VSS  sg13_lv_nmos w=0.2u   l=10u         ad=0.068p as=0.068p pd=1.08u ps=1.08u

* start-up clamp
XOP0   off    VSS    op1    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOP1   op1    VSS    op2    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOP2   op2    VSS    op3    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOP3   op3    VSS    op4    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOP4   op4    VSS    op5    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XOP5   op5    VSS    VDD    VDD  sg13_lv_pmos w=0.15u  l=10u         ad=0.051p as=0.051p pd=0.98u ps=0.98u
XON    off    NBA    VSS    VSS  sg13_lv_nmos w=1u     l=1u          ad=0.34p as=0.34p pd=2.68u ps=2.68u
XOIN   offb   off    VSS    VSS  sg13_lv_nmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u
XOIP   offb   off    VDD    VDD  sg13_lv_pmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN    GN     off    VSS    VSS  sg13_lv_nmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSA    gpa    offb   VDD    VDD  sg13_lv_pmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSP    GP     offb   VDD    VDD  sg13_lv_pmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u

*==============================================================================
* GP buffer
*==============================================================================

* NMOS follower down, PMOS follower back up, so GP sits about 0.15 V above
* gpa, which keeps XMA out of triode at idle. XCBP bypasses the buffer. It
* is bootstrapped at low frequency, but where the buffer lags it loads gpa
* and cuts the loop from IIN through XCMP, the buffer and the P output.
* Without it that loop is unstable at -12 uA.
XBN    VDD    gpa    ga     VSS  sg13_lv_nmos w=16u    l=1u    ng=4  ad=2.72p as=2.72p pd=20.68u ps=20.68u
XBNB   ga     NBA    VSS    VSS  sg13_lv_nmos w=4u     l=1u          ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCBP   gpa    GP     cap_cmim     w=46u    l=46u
XBP    VSS    ga     GP     GP   sg13_lv_pmos w=16u    l=1u    ng=4  ad=2.72p as=2.72p pd=20.68u ps=20.68u
XBPB0  GP     PBA    VDD    VDD  sg13_lv_pmos w=4u     l=1u          ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBPB1  GP     PBA    VDD    VDD  sg13_lv_pmos w=4u     l=1u          ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBPB2  GP     PBA    VDD    VDD  sg13_lv_pmos w=4u     l=1u          ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBPB3  GP     PBA    VDD    VDD  sg13_lv_pmos w=4u     l=1u          ad=1.36p as=1.36p pd=8.68u ps=8.68u

*==============================================================================
* Pass stack and P pair
*==============================================================================

* pass stack, IIN to X
XNP1   IIN    GN     np     VSS  sg13_lv_nmos w=40u    l=0.13u ng=4  ad=6.8p as=6.8p pd=43.4u ps=43.4u
XNP0   np     GN     X      VSS  sg13_lv_nmos w=40u    l=0.13u ng=4  ad=6.8p as=6.8p pd=43.4u ps=43.4u

* P output into IIN
XP00   p0     GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XP01   p0     GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XP02   p0     GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XP03   p0     GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XPC0   IIN    PCAS   p0     VDD  sg13_lv_pmos w=32u    l=0.5u  ng=4  ad=6.8p as=6.8p pd=41.7u ps=41.7u

* P copy into X
XP10   p1     GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XP11   p1     GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XP12   p1     GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XP13   p1     GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XPC1   X      PCAS   p1     VDD  sg13_lv_pmos w=32u    l=0.5u  ng=4  ad=6.8p as=6.8p pd=41.7u ps=41.7u

*==============================================================================
* Sign detector
*==============================================================================

* copy of the pass stack on xs0 against half a P device, the latter through
* a small cascode so that detect carries little junction
XNS1   detect GN     nsm    VSS  sg13_lv_nmos w=40u    l=0.13u ng=4  ad=6.8p as=6.8p pd=43.4u ps=43.4u
XNS0   nsm    GN     xs0    VSS  sg13_lv_nmos w=40u    l=0.13u ng=4  ad=6.8p as=6.8p pd=43.4u ps=43.4u
XPS0   psd    GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XPS1   psd    GP     VDD    VDD  sg13_lv_pmos w=26u    l=2u    ng=2  ad=4.42p as=4.42p pd=28.68u ps=28.68u
XPSC   detect PCAS   psd    VDD  sg13_lv_pmos w=1u     l=0.5u        ad=0.34p as=0.34p pd=2.68u ps=2.68u

* three inversions, SIGN high for current into IIN
XI1N   s1     detect VSS    VSS  sg13_lv_nmos w=0.3u   l=2u          ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI1P   s1     detect VDD    VDD  sg13_lv_pmos w=0.3u   l=1u          ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI2N   s2     s1     VSS    VSS  sg13_lv_nmos w=0.3u   l=0.5u        ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI2P   s2     s1     VDD    VDD  sg13_lv_pmos w=0.6u   l=0.5u        ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI3N   SIGN   s2     VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u       ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI3P   SIGN   s2     VDD    VDD  sg13_lv_pmos w=1u     l=0.13u       ad=0.34p as=0.34p pd=2.68u ps=2.68u

*==============================================================================
* Compensation
*==============================================================================

* Miller capacitors driven from IIN through a follower, so the feed-forward
* path is gone
XVF    VDD    sense  xf     VSS  sg13_lv_nmos w=16u    l=1u    ng=2  ad=4.08p as=4.08p pd=25u ps=25u
XVS    xf     nq     VSS    VSS  sg13_lv_nmos w=40u    l=4u          ad=13.6p as=13.6p pd=80.68u ps=80.68u
XCMP   xf     gpa    cap_cmim     w=20u    l=20u
XCMN   xf     GN     cap_cmim     w=20u    l=20u

* wire estimates
CINPUT IIN    VSS    50f
CGPA   gpa    VSS    10f
CGP    GP     VSS    50f
CGN    GN     VSS    30f
CX     X      VSS    50f
CSIGN  detect VSS    10f

.ends cloq_absval
