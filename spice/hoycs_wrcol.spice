* ------------------------------------------------------------------------------
* hoycs_wrcol.spice
* Write column: latches, flip detector, driver, sharing switch
* ------------------------------------------------------------------------------

.subckt hoycs_wrcol D WEN CSEN IWEN DWEN HOLD HOLDB WBL WBLB SWG VDD VSS

* ------------------------------------------------------------------------------
* Data latch, open while HOLD is low
* ------------------------------------------------------------------------------
* minimum devices: D toggles on non-flip writes too, so its charge counts everywhere
XMP1  d1    D     VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP2  dlb   HOLD  d1    VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN2  dlb   HOLDB d2    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN1  d2    D     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP3  dl    dlb   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN3  dl    dlb   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* feedback kept weak by long channels
XMP4  d3    dl    VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP5  dlb   HOLDB d3    VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN5  dlb   HOLD  d4    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN4  d4    dl    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Flip detector: pass-transistor XOR selected by the data
* ------------------------------------------------------------------------------
* D = 1 passes WBLB, D = 0 passes WBL, so X is high exactly on a flip. The data
* selects the gates and the bitlines are passed: a bitline-selected XOR would
* short D to its complement whenever both bitlines sit high or at mid-rail.
* minimum width, so the XOR adds under 0.5 fF to each bitline
XMN6  x     dl    WBLB  VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP6  x     dlb   WBLB  VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN7  x     dlb   WBL   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP7  x     dl    WBL   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Flip latch, closed from WEN rising
* ------------------------------------------------------------------------------
* The clock devices sit next to the supplies, so the input stage is cut off
* while it holds and a mid-rail X draws no current.
XMP8  f1    HOLD  VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP9  flb   x     f1    VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN9  flb   x     f2    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN8  f2    HOLDB VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* output NAND with CSEN: conventional mode forces the flip low
XMP10 flipb fl    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP11 flipb CSEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN10 flipb fl    f3    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN11 f3    CSEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* storage loop: flb is restored from the NAND through a clocked inverter
XMP12 fl    flb   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN12 fl    flb   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP13 f4    fl    VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP14 flb   HOLDB f4    VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN14 flb   HOLD  f5    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN13 f5    fl    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP15 flip  flipb VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN15 flip  flipb VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Write phase decode
* ------------------------------------------------------------------------------
* dwenb: minimum inverter
XMP16 dwenb DWEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN16 dwenb DWEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* relb = NAND3(flip, WEN, dwenb): low while a flip column is released
XMP17 relb  flip  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP18 relb  WEN   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP19 relb  dwenb VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN17 relb  flip  r1    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN18 r1    WEN   r2    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN19 r2    dwenb VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* enb = AOI22(CSEN, relb, WEN, DWEN): the driver is on in sharing mode unless
* released, and in either mode while DWEN drives the write. One complex gate
* keeps the release to three stages after WEN.
XMP20 e1    CSEN  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP21 e1    relb  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP22 enb   WEN   e1    VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP23 enb   DWEN  e1    VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN20 enb   CSEN  e2    VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN21 e2    relb  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN22 enb   WEN   e3    VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN23 e3    DWEN  VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
* wib = NAND(WEN, IWEN): the bitline data latch takes the new bit at window
* end, while the driver is still released, so the data is settled before DWEN
* re-enables the driver and no old value is driven from mid-rail
XMP27 wib   WEN   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP28 wib   IWEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN27 wib   WEN   i1    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN28 i1    IWEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP29 wi    wib   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN29 wi    wib   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Bitline data latch, open while WEN and IWEN are high
* ------------------------------------------------------------------------------
XMP30 b1    dl    VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP31 dblb  wib   b1    VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN31 dblb  wi    b2    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN30 b2    dl    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP32 dbl   dblb  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN32 dbl   dblb  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP33 b3    dbl   VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP34 dblb  wi    b3    VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN34 dblb  wib   b4    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN33 b4    dbl   VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Driver gate logic
* ------------------------------------------------------------------------------
* prec = NOR(CSEN, HOLD): conventional precharge, only once the wordline is off
XMP35 p1    CSEN  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP36 prec  HOLD  p1    VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN35 prec  CSEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN36 prec  HOLD  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* publ = NOR(pdblb, prec): the WBL pull-up follows the WBLB pull-down, so on
* release each pull-down lets go before the opposite pull-up
XMP37 u1    pdblb VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP38 publ  prec  u1    VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN37 publ  pdblb VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN38 publ  prec  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* publb = NOR(pdbl, prec): WBLB pull-up gate, active low
XMP40 u3    pdbl  VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP41 publb prec  u3    VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMN40 publb pdbl  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN41 publb prec  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* pdbl = NOR(enb, dbl): WBL pull-down gate
XMP43 u5    enb   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP44 pdbl  dbl   u5    VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN43 pdbl  enb   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN44 pdbl  dbl   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* pdblb = NOR(enb, dblb): WBLB pull-down gate
XMP45 u6    enb   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP46 pdblb dblb  u6    VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN45 pdblb enb   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN46 pdblb dblb  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Bitline drivers
* ------------------------------------------------------------------------------
* pull-downs take 30 fF from mid-rail to ground in about 150 ps at ss and
* overpower the cell's pull-up through its access device
XMP47 WBL   publ  VDD   VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN47 WBL   pdbl  VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP48 WBLB  publb VDD   VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN48 WBLB  pdblb VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ------------------------------------------------------------------------------
* Sharing switch enable
* ------------------------------------------------------------------------------
* rlx = NAND3(flip, publ, publb): taken from both pull-up gates, so the switch
* opens only once every driver device has let go of the bitlines
XMP49 rlx   flip  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP50 rlx   publ  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP56 rlx   publb VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN49 rlx   flip  s1    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN50 s1    publ  s4    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN56 s4    publb VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* SWG = NOR3(rlx, IWEN, DWEN): no order of falling edges at write end reopens
* it. The series pull-up is widened because its rise starts the window.
XMP51 s2    rlx   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP52 s3    IWEN  s2    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP53 SWG   DWEN  s3    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN51 SWG   rlx   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN52 SWG   IWEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN53 SWG   DWEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP54 swgb  SWG   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN54 swgb  SWG   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Sharing switch
* ------------------------------------------------------------------------------
* 1 um each: a wider switch shares faster but its gates are charged on every
* flip, and the flip saving has only a few fJ of margin
XMN55 WBL   SWG   WBLB  VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMP55 WBL   swgb  WBLB  VDD  sg13_lv_pmos w=1.00u l=0.13u ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

.ends hoycs_wrcol
