*------------------------------------------------------------------------------
* cloq_ladder.spice   trim DAC and PMOS threshold ladder
*------------------------------------------------------------------------------

* one ladder unit, 0.25 uA
.subckt cloq_ladder_unit VDD G PCAS OUT
XMUA    m       G       VDD     VDD  sg13_lv_pmos w=2u l=6u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 24 um2 at gm/Id near 10 for 0.5 % sigma, as two 6 um halves
XMUB    s       G       m       VDD  sg13_lv_pmos w=2u l=6u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMC     OUT     PCAS    s       VDD  sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ small gate, little charge into SUM on a step
.ends cloq_ladder_unit

.subckt cloq_ladder VDD VSS VREF NB NCAS NBA PBA PCAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF
+ BR1 BR2 BR3 BR4 BR5 BR6 BR7

*========================================
* trim complements
*========================================
* 0.5 / 0.5 um at least: the kit's Magic generator breaks Metal1 spacing and
* area on a 0.13 um long or 0.3 um wide device. These inverters only hold
* static levels.
XIT0N   trim0_n TRIM0   VSS     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIT0P   trim0_n TRIM0   VDD     VDD  sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIT1N   trim1_n TRIM1   VSS     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIT1P   trim1_n TRIM1   VDD     VDD  sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIT2N   trim2_n TRIM2   VSS     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIT2P   trim2_n TRIM2   VDD     VDD  sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIT3N   trim3_n TRIM3   VSS     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIT3P   trim3_n TRIM3   VDD     VDD  sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIT4N   trim4_n TRIM4   VSS     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIT4P   trim4_n TRIM4   VDD     VDD  sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIHN    half_n  HALF    VSS     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIHP    half_n  HALF    VDD     VDD  sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u

*========================================
* fine reference, 25 units of 1 %
*========================================
* One master finger (0.5 uA) is turned around by two ladder units and shared
* among 25 equal units, so every NB copy is a whole 7.5 um finger.
XF1     f1d     NB      VSS     VSS  sg13_lv_nmos w=7.5u l=4u ad=2.55p as=2.55p pd=15.7u ps=15.7u   $ one master finger, 0.5 uA
XF1C    r1      NCAS    f1d     VSS  sg13_lv_nmos w=2.5u l=0.5u ad=0.85p as=0.85p pd=5.68u ps=5.68u   $ quarter of the master cascode
XF1R    fpd     VRC     r1      VSS  sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.04p as=2.04p pd=13u ps=13u
XFP1    VDD     fpd     PCAS    fpd     cloq_ladder_unit
XFP2    VDD     fpd     PCAS    fpd     cloq_ladder_unit
XFP3    VDD     fpd     PCAS    nc2     cloq_ladder_unit
XFP4    VDD     fpd     PCAS    nc2     cloq_ladder_unit
XCFP    VDD     fpd     VDD     VDD  sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ about 50 fF in weak inversion
XS01A   s01m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 20 nA, 12 um2 as two 6 um halves
XS01B   NS      NS      s01m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS02A   s02m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS02B   NS      NS      s02m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS03A   s03m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS03B   NS      NS      s03m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS04A   s04m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS04B   NS      NS      s04m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS05A   s05m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS05B   NS      NS      s05m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS06A   s06m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS06B   NS      NS      s06m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS07A   s07m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS07B   NS      NS      s07m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS08A   s08m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS08B   NS      NS      s08m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS09A   s09m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS09B   NS      NS      s09m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS10A   s10m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS10B   NS      NS      s10m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS11A   s11m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS11B   NS      NS      s11m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS12A   s12m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS12B   NS      NS      s12m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS13A   s13m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS13B   NS      NS      s13m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS14A   s14m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS14B   NS      NS      s14m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS15A   s15m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS15B   NS      NS      s15m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS16A   s16m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS16B   NS      NS      s16m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS17A   s17m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS17B   NS      NS      s17m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS18A   s18m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS18B   NS      NS      s18m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS19A   s19m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS19B   NS      NS      s19m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS20A   s20m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS20B   NS      NS      s20m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS21A   s21m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS21B   NS      NS      s21m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS22A   s22m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS22B   NS      NS      s22m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS23A   s23m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS23B   NS      NS      s23m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS24A   s24m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS24B   NS      NS      s24m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS25A   s25m    NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS25B   NS      NS      s25m    VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The fine units sit near 0.15 V of VGS, too low for a low-voltage cascode.
* A stacked diode cascode gives every copy the VDS of this diode.
XSC     nc2     nc2     NS      VSS  sg13_lv_nmos w=25u l=4u ng=25 ad=4.42p as=4.42p pd=34.8u ps=34.8u
XCNS    VDD     NS      VDD     VDD  sg13_lv_pmos w=3u l=3u ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ 0.1 pF, a PMOS so that the low NS is inverted

*========================================
* drain regulator for NB copies
*========================================
* The master cascode runs in triode, so the master's drain sits a few tens of
* mV under NB and moves with temperature. The fingers lose 0.7 % per 10 mV of
* extra VDS in weak inversion, so every NB copy has its cascode drain held at
* NB, exactly as in the master, by this amplifier and the VRC devices.
XRT     rt      PBA     VDD     VDD  sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 1 uA tail
XRP     rd      NB      rt      rt   sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRM     VRC     r1      rt      rt   sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRD     rd      rd      VSS     VSS  sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRO     VRC     rd      VSS     VSS  sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCRC    VDD     VRC     VDD     VDD  sg13_lv_pmos w=8u l=5.5u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u   $ 0.5 pF

*========================================
* fixed 84 %
*========================================
XM1     m1d     NB      VSS     VSS  sg13_lv_nmos w=7.5u l=4u ad=2.55p as=2.55p pd=15.7u ps=15.7u   $ 25 % each
XM2     m2d     NB      VSS     VSS  sg13_lv_nmos w=7.5u l=4u ad=2.55p as=2.55p pd=15.7u ps=15.7u
XM3     m3d     NB      VSS     VSS  sg13_lv_nmos w=7.5u l=4u ad=2.55p as=2.55p pd=15.7u ps=15.7u
XK1A    k1m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 1 % each, two 6 um halves
XK1B    k84     NS      k1m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK2A    k2m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK2B    k84     NS      k2m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK3A    k3m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK3B    k84     NS      k3m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK4A    k4m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK4B    k84     NS      k4m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK5A    k5m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK5B    k84     NS      k5m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK6A    k6m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK6B    k84     NS      k6m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK7A    k7m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK7B    k84     NS      k7m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK8A    k8m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK8B    k84     NS      k8m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK9A    k9m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XK9B    k84     NS      k9m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM1C    r84     NCAS    m1d     VSS  sg13_lv_nmos w=2.5u l=0.5u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM2C    r84     NCAS    m2d     VSS  sg13_lv_nmos w=2.5u l=0.5u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM3C    r84     NCAS    m3d     VSS  sg13_lv_nmos w=2.5u l=0.5u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM84R   X       VRC     r84     VSS  sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.76p as=4.76p pd=30.4u ps=30.4u
XK84C   X       nc2     k84     VSS  sg13_lv_nmos w=9u l=4u ng=9 ad=1.7p as=1.7p pd=13.4u ps=13.4u

*========================================
* 1 % bit
*========================================
XB001A  b001m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB001B  b0s     NS      b001m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB0C    b0c     nc2     b0s     VSS  sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB0ON   X       TRIM0   b0c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB0OF   VDD     trim0_n b0c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

*========================================
* 2 % bit
*========================================
XB101A  b101m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB101B  b1s     NS      b101m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB102A  b102m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB102B  b1s     NS      b102m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB1C    b1c     nc2     b1s     VSS  sg13_lv_nmos w=2u l=4u ng=2 ad=0.51p as=0.51p pd=4.02u ps=4.02u
XB1ON   X       TRIM1   b1c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB1OF   VDD     trim1_n b1c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

*========================================
* 4 % bit
*========================================
XB201A  b201m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB201B  b2s     NS      b201m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB202A  b202m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB202B  b2s     NS      b202m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB203A  b203m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB203B  b2s     NS      b203m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB204A  b204m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB204B  b2s     NS      b204m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2C    b2c     nc2     b2s     VSS  sg13_lv_nmos w=4u l=4u ng=4 ad=0.85p as=0.85p pd=6.7u ps=6.7u
XB2ON   X       TRIM2   b2c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB2OF   VDD     trim2_n b2c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

*========================================
* 8 % bit
*========================================
XB301A  b301m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB301B  b3s     NS      b301m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB302A  b302m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB302B  b3s     NS      b302m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB303A  b303m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB303B  b3s     NS      b303m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB304A  b304m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB304B  b3s     NS      b304m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB305A  b305m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB305B  b3s     NS      b305m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB306A  b306m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB306B  b3s     NS      b306m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB307A  b307m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB307B  b3s     NS      b307m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB308A  b308m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB308B  b3s     NS      b308m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB3C    b3c     nc2     b3s     VSS  sg13_lv_nmos w=8u l=4u ng=8 ad=1.53p as=1.53p pd=12.1u ps=12.1u
XB3ON   X       TRIM3   b3c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB3OF   VDD     trim3_n b3c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

*========================================
* 16 % bit
*========================================
XB401A  b401m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB401B  b4s     NS      b401m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB402A  b402m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB402B  b4s     NS      b402m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB403A  b403m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB403B  b4s     NS      b403m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB404A  b404m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB404B  b4s     NS      b404m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB405A  b405m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB405B  b4s     NS      b405m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB406A  b406m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB406B  b4s     NS      b406m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB407A  b407m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB407B  b4s     NS      b407m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB408A  b408m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB408B  b4s     NS      b408m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB409A  b409m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB409B  b4s     NS      b409m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB410A  b410m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB410B  b4s     NS      b410m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB411A  b411m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB411B  b4s     NS      b411m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB412A  b412m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB412B  b4s     NS      b412m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB413A  b413m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB413B  b4s     NS      b413m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB414A  b414m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB414B  b4s     NS      b414m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB415A  b415m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB415B  b4s     NS      b415m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB416A  b416m   NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB416B  b4s     NS      b416m   VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB4C    b4c     nc2     b4s     VSS  sg13_lv_nmos w=16u l=4u ng=16 ad=2.89p as=2.89p pd=22.8u ps=22.8u
XB4ON   X       TRIM4   b4c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB4OF   VDD     trim4_n b4c     VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

*========================================
* half step, two units in series
*========================================
XH1A    h1m     NS      VSS     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XH1B    hm      NS      h1m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XH2A    h2m     NS      hm      VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XH2B    hs      NS      h2m     VSS  sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHC     hc      nc2     hs      VSS  sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHON    X       HALF    hc      VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHOF    VDD     half_n  hc      VSS  sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

*========================================
* reference, 8 units
*========================================
XR1      VDD   G     PCAS  X     cloq_ladder_unit
XR2      VDD   G     PCAS  X     cloq_ladder_unit
XR3      VDD   G     PCAS  X     cloq_ladder_unit
XR4      VDD   G     PCAS  X     cloq_ladder_unit
XR5      VDD   G     PCAS  X     cloq_ladder_unit
XR6      VDD   G     PCAS  X     cloq_ladder_unit
XR7      VDD   G     PCAS  X     cloq_ladder_unit
XR8      VDD   G     PCAS  X     cloq_ladder_unit
* The 1225 um2 MOS capacitor is four 8.75 um long devices in parallel.
XCX1    VDD     X       VDD     VDD  sg13_lv_pmos w=35u l=8.75u ng=5 ad=7.14p as=7.14p pd=50.4u ps=50.4u   $ holds the loop crossing near 200 kHz, a sixth of the buffer
XCX2    VDD     X       VDD     VDD  sg13_lv_pmos w=35u l=8.75u ng=5 ad=7.14p as=7.14p pd=50.4u ps=50.4u
XCX3    VDD     X       VDD     VDD  sg13_lv_pmos w=35u l=8.75u ng=5 ad=7.14p as=7.14p pd=50.4u ps=50.4u
XCX4    VDD     X       VDD     VDD  sg13_lv_pmos w=35u l=8.75u ng=5 ad=7.14p as=7.14p pd=50.4u ps=50.4u

*========================================
* gate line buffer
*========================================
XAT     at      PBA     VDD     VDD  sg13_lv_pmos w=40u l=1u ng=10 ad=7.48p as=7.48p pd=47.7u ps=47.7u   $ 20 uA tail, slews the 1.2 pC kick in 60 ns
XAP     ad      X       at      at   sg13_lv_pmos w=40u l=0.5u ng=4 ad=8.5p as=8.5p pd=51.7u ps=51.7u
XAM     G       G       at      at   sg13_lv_pmos w=40u l=0.5u ng=4 ad=8.5p as=8.5p pd=51.7u ps=51.7u
XAD     ad      ad      VSS     VSS  sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XAO     G       ad      VSS     VSS  sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

*========================================
* branches
*========================================
XU001    VDD   G     PCAS  BR1  cloq_ladder_unit
XU002    VDD   G     PCAS  BR1  cloq_ladder_unit
XU003    VDD   G     PCAS  BR2  cloq_ladder_unit
XU004    VDD   G     PCAS  BR2  cloq_ladder_unit
XU005    VDD   G     PCAS  BR2  cloq_ladder_unit
XU006    VDD   G     PCAS  BR2  cloq_ladder_unit
XU007    VDD   G     PCAS  BR3  cloq_ladder_unit
XU008    VDD   G     PCAS  BR3  cloq_ladder_unit
XU009    VDD   G     PCAS  BR3  cloq_ladder_unit
XU010    VDD   G     PCAS  BR3  cloq_ladder_unit
XU011    VDD   G     PCAS  BR3  cloq_ladder_unit
XU012    VDD   G     PCAS  BR3  cloq_ladder_unit
XU013    VDD   G     PCAS  BR3  cloq_ladder_unit
XU014    VDD   G     PCAS  BR4  cloq_ladder_unit
XU015    VDD   G     PCAS  BR4  cloq_ladder_unit
XU016    VDD   G     PCAS  BR4  cloq_ladder_unit
XU017    VDD   G     PCAS  BR4  cloq_ladder_unit
XU018    VDD   G     PCAS  BR4  cloq_ladder_unit
XU019    VDD   G     PCAS  BR4  cloq_ladder_unit
XU020    VDD   G     PCAS  BR4  cloq_ladder_unit
XU021    VDD   G     PCAS  BR4  cloq_ladder_unit
XU022    VDD   G     PCAS  BR4  cloq_ladder_unit
XU023    VDD   G     PCAS  BR4  cloq_ladder_unit
XU024    VDD   G     PCAS  BR4  cloq_ladder_unit
XU025    VDD   G     PCAS  BR4  cloq_ladder_unit
XU026    VDD   G     PCAS  BR5  cloq_ladder_unit
XU027    VDD   G     PCAS  BR5  cloq_ladder_unit
XU028    VDD   G     PCAS  BR5  cloq_ladder_unit
XU029    VDD   G     PCAS  BR5  cloq_ladder_unit
XU030    VDD   G     PCAS  BR5  cloq_ladder_unit
XU031    VDD   G     PCAS  BR5  cloq_ladder_unit
XU032    VDD   G     PCAS  BR5  cloq_ladder_unit
XU033    VDD   G     PCAS  BR5  cloq_ladder_unit
XU034    VDD   G     PCAS  BR5  cloq_ladder_unit
XU035    VDD   G     PCAS  BR5  cloq_ladder_unit
XU036    VDD   G     PCAS  BR5  cloq_ladder_unit
XU037    VDD   G     PCAS  BR5  cloq_ladder_unit
XU038    VDD   G     PCAS  BR5  cloq_ladder_unit
XU039    VDD   G     PCAS  BR5  cloq_ladder_unit
XU040    VDD   G     PCAS  BR5  cloq_ladder_unit
XU041    VDD   G     PCAS  BR5  cloq_ladder_unit
XU042    VDD   G     PCAS  BR5  cloq_ladder_unit
XU043    VDD   G     PCAS  BR5  cloq_ladder_unit
XU044    VDD   G     PCAS  BR6  cloq_ladder_unit
XU045    VDD   G     PCAS  BR6  cloq_ladder_unit
XU046    VDD   G     PCAS  BR6  cloq_ladder_unit
XU047    VDD   G     PCAS  BR6  cloq_ladder_unit
XU048    VDD   G     PCAS  BR6  cloq_ladder_unit
XU049    VDD   G     PCAS  BR6  cloq_ladder_unit
XU050    VDD   G     PCAS  BR6  cloq_ladder_unit
XU051    VDD   G     PCAS  BR6  cloq_ladder_unit
XU052    VDD   G     PCAS  BR6  cloq_ladder_unit
XU053    VDD   G     PCAS  BR6  cloq_ladder_unit
XU054    VDD   G     PCAS  BR6  cloq_ladder_unit
XU055    VDD   G     PCAS  BR6  cloq_ladder_unit
XU056    VDD   G     PCAS  BR6  cloq_ladder_unit
XU057    VDD   G     PCAS  BR6  cloq_ladder_unit
XU058    VDD   G     PCAS  BR6  cloq_ladder_unit
XU059    VDD   G     PCAS  BR6  cloq_ladder_unit
XU060    VDD   G     PCAS  BR6  cloq_ladder_unit
XU061    VDD   G     PCAS  BR6  cloq_ladder_unit
XU062    VDD   G     PCAS  BR6  cloq_ladder_unit
XU063    VDD   G     PCAS  BR6  cloq_ladder_unit
XU064    VDD   G     PCAS  BR6  cloq_ladder_unit
XU065    VDD   G     PCAS  BR6  cloq_ladder_unit
XU066    VDD   G     PCAS  BR6  cloq_ladder_unit
XU067    VDD   G     PCAS  BR6  cloq_ladder_unit
XU068    VDD   G     PCAS  BR7  cloq_ladder_unit
XU069    VDD   G     PCAS  BR7  cloq_ladder_unit
XU070    VDD   G     PCAS  BR7  cloq_ladder_unit
XU071    VDD   G     PCAS  BR7  cloq_ladder_unit
XU072    VDD   G     PCAS  BR7  cloq_ladder_unit
XU073    VDD   G     PCAS  BR7  cloq_ladder_unit
XU074    VDD   G     PCAS  BR7  cloq_ladder_unit
XU075    VDD   G     PCAS  BR7  cloq_ladder_unit
XU076    VDD   G     PCAS  BR7  cloq_ladder_unit
XU077    VDD   G     PCAS  BR7  cloq_ladder_unit
XU078    VDD   G     PCAS  BR7  cloq_ladder_unit
XU079    VDD   G     PCAS  BR7  cloq_ladder_unit
XU080    VDD   G     PCAS  BR7  cloq_ladder_unit
XU081    VDD   G     PCAS  BR7  cloq_ladder_unit
XU082    VDD   G     PCAS  BR7  cloq_ladder_unit
XU083    VDD   G     PCAS  BR7  cloq_ladder_unit
XU084    VDD   G     PCAS  BR7  cloq_ladder_unit
XU085    VDD   G     PCAS  BR7  cloq_ladder_unit
XU086    VDD   G     PCAS  BR7  cloq_ladder_unit
XU087    VDD   G     PCAS  BR7  cloq_ladder_unit
XU088    VDD   G     PCAS  BR7  cloq_ladder_unit
XU089    VDD   G     PCAS  BR7  cloq_ladder_unit
XU090    VDD   G     PCAS  BR7  cloq_ladder_unit
XU091    VDD   G     PCAS  BR7  cloq_ladder_unit
XU092    VDD   G     PCAS  BR7  cloq_ladder_unit
XU093    VDD   G     PCAS  BR7  cloq_ladder_unit
XU094    VDD   G     PCAS  BR7  cloq_ladder_unit
XU095    VDD   G     PCAS  BR7  cloq_ladder_unit
XU096    VDD   G     PCAS  BR7  cloq_ladder_unit
XU097    VDD   G     PCAS  BR7  cloq_ladder_unit
XU098    VDD   G     PCAS  BR7  cloq_ladder_unit
XU099    VDD   G     PCAS  BR7  cloq_ladder_unit
XU100    VDD   G     PCAS  BR7  cloq_ladder_unit
XU101    VDD   G     PCAS  BR7  cloq_ladder_unit
XU102    VDD   G     PCAS  BR7  cloq_ladder_unit
XU103    VDD   G     PCAS  BR7  cloq_ladder_unit

.ends cloq_ladder
