*------------------------------------------------------------------------------
* cloq_fanout.spice   regulated seven-copy magnitude mirror
*------------------------------------------------------------------------------

.subckt cloq_fanout VDD VSS X XREF OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 NBA PBA NCAS PCAS

* PCAS is not used.

*==============================================================================
* Matched mirror
*==============================================================================

* bottom devices, 12 series pieces each
* Each device is 49 um / 12 um (588 um2, W/L 4), drawn as twelve 1 um long
* pieces in series. The short pieces carry less current at zero VGS than one
* long device (2.7 against 18 nA at typical, 74 against 250 nA at fast_hot).
XM0A   foot0   line   m0a     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0B   m0a     line   m0b     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0C   m0b     line   m0c     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0D   m0c     line   m0d     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0E   m0d     line   m0e     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0F   m0e     line   m0f     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0G   m0f     line   m0g     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0H   m0g     line   m0h     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0I   m0h     line   m0i     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0J   m0i     line   m0j     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0K   m0j     line   m0k     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM0L   m0k     line   msrc    VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1A   foot1   line   m1a     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1B   m1a     line   m1b     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1C   m1b     line   m1c     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1D   m1c     line   m1d     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1E   m1d     line   m1e     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1F   m1e     line   m1f     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1G   m1f     line   m1g     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1H   m1g     line   m1h     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1I   m1h     line   m1i     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1J   m1i     line   m1j     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1K   m1j     line   m1k     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM1L   m1k     line   msrc    VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2A   foot2   line   m2a     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2B   m2a     line   m2b     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2C   m2b     line   m2c     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2D   m2c     line   m2d     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2E   m2d     line   m2e     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2F   m2e     line   m2f     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2G   m2f     line   m2g     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2H   m2g     line   m2h     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2I   m2h     line   m2i     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2J   m2i     line   m2j     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2K   m2j     line   m2k     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM2L   m2k     line   msrc    VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3A   foot3   line   m3a     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3B   m3a     line   m3b     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3C   m3b     line   m3c     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3D   m3c     line   m3d     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3E   m3d     line   m3e     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3F   m3e     line   m3f     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3G   m3f     line   m3g     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3H   m3g     line   m3h     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3I   m3h     line   m3i     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3J   m3i     line   m3j     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3K   m3j     line   m3k     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM3L   m3k     line   msrc    VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4A   foot4   line   m4a     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4B   m4a     line   m4b     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4C   m4b     line   m4c     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4D   m4c     line   m4d     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4E   m4d     line   m4e     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4F   m4e     line   m4f     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4G   m4f     line   m4g     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4H   m4g     line   m4h     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4I   m4h     line   m4i     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4J   m4i     line   m4j     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4K   m4j     line   m4k     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM4L   m4k     line   msrc    VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5A   foot5   line   m5a     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5B   m5a     line   m5b     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5C   m5b     line   m5c     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5D   m5c     line   m5d     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5E   m5d     line   m5e     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5F   m5e     line   m5f     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5G   m5f     line   m5g     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5H   m5g     line   m5h     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5I   m5h     line   m5i     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5J   m5i     line   m5j     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5K   m5j     line   m5k     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM5L   m5k     line   msrc    VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6A   foot6   line   m6a     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6B   m6a     line   m6b     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6C   m6b     line   m6c     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6D   m6c     line   m6d     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6E   m6d     line   m6e     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6F   m6e     line   m6f     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6G   m6f     line   m6g     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6H   m6g     line   m6h     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6I   m6h     line   m6i     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6J   m6i     line   m6j     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6K   m6j     line   m6k     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM6L   m6k     line   msrc    VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7A   foot7   line   m7a     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7B   m7a     line   m7b     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7C   m7b     line   m7c     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7D   m7c     line   m7d     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7E   m7d     line   m7e     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7F   m7e     line   m7f     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7G   m7f     line   m7g     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7H   m7g     line   m7h     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7I   m7h     line   m7i     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7J   m7i     line   m7j     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7K   m7j     line   m7k     VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u
XM7L   m7k     line   msrc    VSS   sg13_lv_nmos  w=49u l=1u ng=2        ad=16.7p as=16.7p pd=99.4u ps=99.4u

* source lift
* At 85 C the mirror still conducts 74 nA per device with its gate at VSS,
* more than the conveyor gives at zero input. The common source node is
* therefore lifted by a current of about twice the leakage of its own
* switch XS, so the gate line can hold the mirror below its leakage. XS
* shares the gate line and is fully on above a few uA, where the lift falls
* to about 10 mV. XRL keeps the node's impedance low enough at idle that
* its pole stays above the loop crossover.
XS     msrc    line   VSS     VSS   sg13_lv_nmos  w=300u l=1u ng=30      ad=54p as=54p pd=430u ps=430u
XSR    leak    VSS    VSS     VSS   sg13_lv_nmos  w=5u l=1u              ad=1.7p as=1.7p pd=10.7u ps=10.7u   $ 1/60 of XS
XLP    leak    leak   VDD     VDD   sg13_lv_pmos  w=1u l=1u              ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLO    msrc    leak   VDD     VDD   sg13_lv_pmos  w=120u l=1u ng=120     ad=21.8p as=21.8p pd=172u ps=172u
XRL    msrc    VSS    VSS          rppd         w=0.5u l=77u   $ 40 kOhm

* low-voltage cascodes, feet near 0.15 V at 12 uA
XC0    X       NCAS   foot0   VSS   sg13_lv_nmos  w=20u l=0.5u ng=2      ad=6.8p as=6.8p pd=41.4u ps=41.4u
XC1    OUT1    NCAS   foot1   VSS   sg13_lv_nmos  w=20u l=0.5u ng=2      ad=6.8p as=6.8p pd=41.4u ps=41.4u
XC2    OUT2    NCAS   foot2   VSS   sg13_lv_nmos  w=20u l=0.5u ng=2      ad=6.8p as=6.8p pd=41.4u ps=41.4u
XC3    OUT3    NCAS   foot3   VSS   sg13_lv_nmos  w=20u l=0.5u ng=2      ad=6.8p as=6.8p pd=41.4u ps=41.4u
XC4    OUT4    NCAS   foot4   VSS   sg13_lv_nmos  w=20u l=0.5u ng=2      ad=6.8p as=6.8p pd=41.4u ps=41.4u
XC5    OUT5    NCAS   foot5   VSS   sg13_lv_nmos  w=20u l=0.5u ng=2      ad=6.8p as=6.8p pd=41.4u ps=41.4u
XC6    OUT6    NCAS   foot6   VSS   sg13_lv_nmos  w=20u l=0.5u ng=2      ad=6.8p as=6.8p pd=41.4u ps=41.4u
XC7    OUT7    NCAS   foot7   VSS   sg13_lv_nmos  w=20u l=0.5u ng=2      ad=6.8p as=6.8p pd=41.4u ps=41.4u

*==============================================================================
* X level
*==============================================================================

* foot replica
* A cascode-type follower at a seventh of the cascodes' current density at
* 12 uA sits about 0.1 V above their feet, so XREF tracks the feet over
* process and temperature. Its gate is a private copy of NCAS, because a
* summing node near its trip swings NCAS through its output cascode, and
* XREF must not follow.
XQP    ncopy   PBA    VDD     VDD   sg13_lv_pmos  w=1u l=1u              ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 0.5 uA
XQN    ncopy   ncopy  VSS     VSS   sg13_lv_nmos  w=0.3u l=6u            ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ copy of the NCAS diode
XR     VDD     ncopy  XREF    VSS   sg13_lv_nmos  w=12u l=1u ng=3        ad=2.72p as=2.72p pd=17.4u ps=17.4u
XRB    XREF    NBA    VSS     VSS   sg13_lv_nmos  w=1u l=1u              ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 0.5 uA
XCR    XREF    VSS    cap_cmim     w=37u l=37u

* error amplifier
XPT    tail    PBA    VDD     VDD   sg13_lv_pmos  w=8u l=1u ng=8         ad=1.7p as=1.7p pd=13.4u ps=13.4u   $ 4 uA
XP1    xside   X      tail    tail  sg13_lv_pmos  w=20u l=1u ng=2        ad=6.8p as=6.8p pd=41.4u ps=41.4u
XP2    refside XREF   tail    tail  sg13_lv_pmos  w=20u l=1u ng=2        ad=6.8p as=6.8p pd=41.4u ps=41.4u
XN1    xside   xside  VSS     VSS   sg13_lv_nmos  w=2u l=2u              ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2    refside refside VSS     VSS   sg13_lv_nmos  w=2u l=2u              ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN3    drive   xside  VSS     VSS   sg13_lv_nmos  w=10u l=2u ng=5        ad=2.04p as=2.04p pd=14u ps=14u   $ five copies of XN1
XPS    drive   PBA    VDD     VDD   sg13_lv_pmos  w=30u l=1u ng=30       ad=5.44p as=5.44p pd=42.9u ps=42.9u   $ 15 uA
XRA    drive   VSS    VSS          rppd         w=0.5u l=192u   $ 100 kOhm

*==============================================================================
* Gate line drive
*==============================================================================

* The follower's bias grows with the signal through XA, an unmatched copy of
* the mirror, so the line pole stays above the loop crossover at 12 uA.
XF     VDD     drive  line    VSS   sg13_lv_nmos  w=20u l=0.2u ng=4      ad=5.1p as=5.1p pd=32u ps=32u
XB     line    NBA    VSS     VSS   sg13_lv_nmos  w=50u l=1u ng=50       ad=8.84p as=8.84p pd=69.7u ps=69.7u   $ 25 uA
XA     line    line   VSS     VSS   sg13_lv_nmos  w=20u l=1u ng=4        ad=5.1p as=5.1p pd=32u ps=32u

* line current back to the drive node
* A small copy of the mirror sinks from the drive node, so the amplifier's
* gain falls as the mirror's transconductance grows and the crossover at
* 12 uA stays under the line pole.
XD     drive   line   VSS     VSS   sg13_lv_nmos  w=1.5u l=2u            ad=0.51p as=0.51p pd=3.68u ps=3.68u

*==============================================================================
* Compensation
*==============================================================================

* X is the loop's one integrator. The series resistor puts a zero under the
* crossover at 12 uA, where the mirror's transconductance is largest.
XCX    X       xzero  cap_cmim     w=81u l=81u
XRZ    xzero   VSS    VSS          rppd         w=0.5u l=4u

* wire estimates
CLINE  line    VSS    0.2p
CDRIVE drive   VSS    10f
CIN    X       VSS    50f

.ends cloq_fanout
