* ------------------------------------------------------------------------------
* hoycs_ctrl.spice
* Input capture, clock phases and write enables
* ------------------------------------------------------------------------------

* VDDL feeds the DOPEN driver and VDDW the WPREB driver, the two nets into the
* columns, so the energy testbench can split their shares. The macro ties them.
.subckt hoycs_ctrl CLK WE TEN CSEN WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 DWEN WDONEB
+ WACT DOPEN ROPEN WPREB RACT WAL0 WAL1 WAL2 WAL3 WWLEN RAL0 RAL1 RAL2 RAL3 REN PREB RLAT
+ VDD VDDL VDDW VSS

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
* ckb drives the ck buffer and the REN buffer, the read's critical path
XMP1  ckb   CLK   VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN1  ckb   CLK   VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* ck fans out to the RA latches, the edge pulse, the read phases and the
* input latches' hold
XMP2  ck    ckb   VDD   VDD  sg13_lv_pmos w=2.40u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN2  ck    ckb   VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* ------------------------------------------------------------------------------
* Clock delay line
* ------------------------------------------------------------------------------
* Six long-channel inverters give about 150 ps at ss. Taps: ckdn (five
* stages, the width of the write-start pulse) and ckd (the precharge delay).
XMP3  n1    ck    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN3  n1    ck    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP4  n2    n1    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN4  n2    n1    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP5  n3    n2    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN5  n3    n2    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP6  n4    n3    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN6  n4    n3    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP7  ckdn  n4    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN7  ckdn  n4    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP8  ckd   ckdn  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN8  ckd   ckdn  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Write start
* ------------------------------------------------------------------------------
* wt = WE or TEN
XMP9  wt1   WE    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP10 wtb   TEN   wt1   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN9  wtb   WE    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN10 wtb   TEN   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP11 wt    wtb   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN11 wt    wtb   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* setb = NAND3(ck, ckdn, wt): a low pulse after CLK rising, only for a write
XMP12 setb  ck    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP13 setb  ckdn  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP14 setb  wt    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN12 setb  ck    c1    VSS  sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN13 c1    ckdn  c2    VSS  sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN14 c2    wt    VSS   VSS  sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
* NAND set-reset latch: set by the start pulse, reset by the self-timed end
XMP16 act   setb  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP17 act   actb  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN16 act   setb  c3    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN17 c3    actb  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP18 actb  act   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP19 actb  WDONEB VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN18 actb  act   c4    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN19 c4    WDONEB VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* WACT = act and WDONEB: the generator's input and the input latches' hold.
* WDONEB ends WACT at once, as the latch itself resets, so that at ss a write
* ends inside its cycle. WDONEB stays low until WACT has fallen, three gates,
* and the latch resets in two.
XMP20 wactb act   VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP96 wactb WDONEB VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN20 wactb act   c6    VSS  sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN96 c6    WDONEB VSS   VSS  sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP21 WACT  wactb VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN21 WACT  wactb VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ------------------------------------------------------------------------------
* Input hold
* ------------------------------------------------------------------------------
* HOLD = ck or WACT or DWEN. ck closes the input latches two gates after CLK
* rising, long before WACT could, so the hold time of WE, WA and D stays
* short. WACT and DWEN then keep them closed to the end of the write.
* WACT falls last, so it sits next to the output
XMP102 h1    ck    VDD   VDD  sg13_lv_pmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP103 h2    DWEN  h1    VDD  sg13_lv_pmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP104 holdlow WACT h2   VDD  sg13_lv_pmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN102 holdlow ck    VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN103 holdlow WACT  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN104 holdlow DWEN  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* six latches and the two open gates, about 10 fF a phase
XMP105 HOLD  holdlow VDD   VDD  sg13_lv_pmos w=1.60u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMN105 HOLD  holdlow VSS   VSS  sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMP106 HOLDB HOLD  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN106 HOLDB HOLD  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Write input latches, open while HOLD is low
* ------------------------------------------------------------------------------
* one latch a signal: input clocked inverter, output inverter, weak feedback
XMP22 l1    WE    VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP23 welb  HOLD  l1    VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN23 welb  HOLDB l2    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN22 l2    WE    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP24 wel   welb  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN24 wel   welb  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP25 l3    wel   VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP26 welb  HOLDB l3    VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN26 welb  HOLD  l4    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN25 l4    wel   VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMP27 l5    TEN   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP28 telb  HOLD  l5    VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN28 telb  HOLDB l6    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN27 l6    TEN   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP29 tel   telb  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN29 tel   telb  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP30 l7    tel   VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP31 telb  HOLDB l7    VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN31 telb  HOLD  l8    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN30 l8    tel   VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMP32 a01   WA0   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP33 wa0b  HOLD  a01   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN33 wa0b  HOLDB a02   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN32 a02   WA0   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP34 WAL0  wa0b  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN34 WAL0  wa0b  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP35 a03   WAL0  VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP36 wa0b  HOLDB a03   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN36 wa0b  HOLD  a04   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN35 a04   WAL0  VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMP37 a11   WA1   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP38 wa1b  HOLD  a11   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN38 wa1b  HOLDB a12   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN37 a12   WA1   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP39 WAL1  wa1b  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN39 WAL1  wa1b  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP40 a13   WAL1  VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP41 wa1b  HOLDB a13   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN41 wa1b  HOLD  a14   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN40 a14   WAL1  VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMP42 a21   WA2   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP43 wa2b  HOLD  a21   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN43 wa2b  HOLDB a22   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN42 a22   WA2   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP44 WAL2  wa2b  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN44 WAL2  wa2b  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP45 a23   WAL2  VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP46 wa2b  HOLDB a23   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN46 wa2b  HOLD  a24   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN45 a24   WAL2  VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMP47 a31   WA3   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP48 wa3b  HOLD  a31   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN48 wa3b  HOLDB a32   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN47 a32   WA3   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP49 WAL3  wa3b  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN49 WAL3  wa3b  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP50 a33   WAL3  VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP51 wa3b  HOLDB a33   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN51 wa3b  HOLD  a34   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN50 a34   WAL3  VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Nets into the columns
* ------------------------------------------------------------------------------
* DOPEN = not (wel and HOLD): the columns' data latches close one gate after
* HOLD rises on a write and reopen only once DWEN has fallen, so a new D never
* reaches a driver that is still on. Cycles without a write leave it high.
* About 25 fF: 16 latch feet and 16 fF of wire.
XMP110 DOPEN wel   VDDL  VDDL sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP111 DOPEN HOLD  VDDL  VDDL sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN110 DOPEN wel   e1    VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN111 e1    HOLD  VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* WPREB = not (csenb and DOPEN): the conventional precharge, released with the
* data latches and restarted two gates after them, once DWEN and the wordline
* have fallen. It stays high in sharing mode.
XMP114 csenb CSEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN114 csenb CSEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP115 prea  csenb VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP116 prea  DOPEN VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN115 prea  csenb e2    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN116 e2    DOPEN VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP117 preb1 prea  VDDW  VDDW sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN117 preb1 prea  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* about 30 fF: 32 precharge gates and 16 fF of wire
XMP118 WPREB preb1 VDDW  VDDW sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN118 WPREB preb1 VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
* ROPEN = not (tel and HOLD): the replica's data latch, timed as DOPEN
XMP119 ropb  tel   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP120 ropb  HOLD  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN119 ropb  tel   e3    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN120 e3    HOLD  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP121 ropa  ropb  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN121 ropa  ropb  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP122 ROPEN ropa  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN122 ROPEN ropa  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Replica and wordline enables
* ------------------------------------------------------------------------------
* RACT = WACT and tel arms the comparator and clears PASS, and must end with
* the write, before IWEN falls, so it is not held by ck
XMP123 ractb WACT  VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP124 ractb tel   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN123 ractb WACT  e6    VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN124 e6    tel   VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP125 RACT ractb VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN125 RACT ractb VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* WWLEN = DWEN and wel: trim writes (TEN without WE) leave the wordlines off
XMP126 wweb  DWEN  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP127 wweb  wel   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN126 wweb  DWEN  e4    VSS  sg13_lv_nmos w=0.90u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMN127 e4    wel   VSS   VSS  sg13_lv_nmos w=0.90u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
* the decoder's enable pin is about 35 fF
XMP128 WWLEN wweb  VDD   VDD  sg13_lv_pmos w=3.00u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN128 WWLEN wweb  VSS   VSS  sg13_lv_nmos w=1.50u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ------------------------------------------------------------------------------
* Read address latches, open while CLK is high
* ------------------------------------------------------------------------------
XMP61 r01   RA0   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP62 ra0b  ckb   r01   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN62 ra0b  ck    r02   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN61 r02   RA0   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP63 RAL0  ra0b  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN63 RAL0  ra0b  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP64 r03   RAL0  VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP65 ra0b  ck    r03   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN65 ra0b  ckb   r04   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN64 r04   RAL0  VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMP66 r11   RA1   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP67 ra1b  ckb   r11   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN67 ra1b  ck    r12   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN66 r12   RA1   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP68 RAL1  ra1b  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN68 RAL1  ra1b  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP69 r13   RAL1  VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP70 ra1b  ck    r13   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN70 ra1b  ckb   r14   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN69 r14   RAL1  VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMP71 r21   RA2   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP72 ra2b  ckb   r21   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN72 ra2b  ck    r22   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN71 r22   RA2   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP73 RAL2  ra2b  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN73 RAL2  ra2b  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP74 r23   RAL2  VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP75 ra2b  ck    r23   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN75 ra2b  ckb   r24   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN74 r24   RAL2  VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

XMP76 r31   RA3   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP77 ra3b  ckb   r31   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN77 ra3b  ck    r32   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN76 r32   RA3   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP78 RAL3  ra3b  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN78 RAL3  ra3b  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP79 r33   RAL3  VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP80 ra3b  ck    r33   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN80 ra3b  ckb   r34   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN79 r34   RAL3  VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Read phases
* ------------------------------------------------------------------------------
* The read wordline falls about 350 ps after CLK rising at ss, because the
* decoder's drivers are skewed for the rise, so the precharge waits for a
* second delay line of six long inverters on top of ckd (about 400 ps at ss).
XMP90 n5    ckd   VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN90 n5    ckd   VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP91 n6    n5    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN91 n6    n5    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP92 n7    n6    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN92 n7    n6    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP93 n8    n7    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN93 n8    n7    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP94 n9    n8    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN94 n9    n8    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP95 ckp   n9    VDD   VDD  sg13_lv_pmos w=0.30u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN95 ckp   n9    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* PREB = NAND(ck, ckp), one wide gate driving the 16 precharge gates and their
* wire, so the precharge stops three stages after CLK falling, ahead of the
* read wordline
XMP81 PREB  ck    VDD   VDD  sg13_lv_pmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP82 PREB  ckp   VDD   VDD  sg13_lv_pmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN81 PREB  ck    c5    VSS  sg13_lv_nmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN82 c5    ckp   VSS   VSS  sg13_lv_nmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* REN follows CLK through three stages only, because the read must be valid
* 0.7 ns after CLK falling. The precharge stops one gate earlier than the
* read decoder can raise a wordline.
XMP85 ren1  ckb   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN85 ren1  ckb   VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* the decoder's enable pin is about 35 fF
XMP88 REN   ren1  VDD   VDD  sg13_lv_pmos w=4.00u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN88 REN   ren1  VSS   VSS  sg13_lv_nmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* RLAT = not ck: output latches open while CLK is low
XMP89 RLAT  ck    VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMN89 RLAT  ck    VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends hoycs_ctrl
