* ------------------------------------------------------------------------------
* hoycs_wrcol.spice
* Write column: latches, flip detector, driver, sharing switch
* ------------------------------------------------------------------------------

.subckt hoycs_wrcol D WEN CSEN IWEN DWEN WBL WBLB SWG VDD VSS

* ------------------------------------------------------------------------------
* Local clock and mode
* ------------------------------------------------------------------------------
XMP1  wenb  WEN   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN1  wenb  WEN   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP2  csenb CSEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN2  csenb CSEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Data latch, open while WEN is low
* ------------------------------------------------------------------------------
XMP3  d1    D     VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP4  dlb   WEN   d1    VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN4  dlb   wenb  d2    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN3  d2    D     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP5  dl    dlb   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN5  dl    dlb   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* feedback kept weak by long channels
XMP6  d3    dl    VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP7  dlb   wenb  d3    VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN7  dlb   WEN   d4    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN6  d4    dl    VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Flip detector: pass-transistor XOR selected by the data
* ------------------------------------------------------------------------------
* D = 1 passes WBLB, D = 0 passes WBL, so x is high exactly on a flip. The data
* selects the gates and the bitlines are passed: a bitline-selected XOR would
* short D to its complement whenever both bitlines sit high or at mid-rail.
* minimum width, so the XOR adds under 0.5 fF to each bitline
XMN8  x     dl    WBLB  VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP8  x     dlb   WBLB  VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN9  x     dlb   WBL   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP9  x     dl    WBL   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Flip state, held by the release
* ------------------------------------------------------------------------------
* flipb = OAI21(x, rel; CSEN). Once rel is high it holds flipb low on its own,
* so x may drift to mid-rail with the bitlines and no flip latch is clocked.
* The x and rel pull-ups are in series, so a mid-rail x draws no current.
XMN10 flipb CSEN  f1    VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN11 f1    x     VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN12 f1    rel   VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP10 flipb CSEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP11 flipb x     f2    VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP12 f2    rel   VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------
* rel = NOR3(flipb, DWEN, wenb): high from WEN rising on a flip until DWEN.
* wenb arrives last, so it sits next to the output. rel turns the header off.
XMP13 r1    flipb VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP14 r2    DWEN  r1    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP15 rel   wenb  r2    VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN13 rel   flipb VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN14 rel   DWEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN15 rel   wenb  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* dwb = NAND3(DWEN, WEN, csenb): the drive phase of conventional mode
XMP16 dwb   DWEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP17 dwb   WEN   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP18 dwb   csenb VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN16 dwb   DWEN  w1    VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN17 w1    WEN   w2    VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN18 w2    csenb VSS   VSS  sg13_lv_nmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
* ft = AOI21(csenb, dwb; rel): the footer gate. In sharing mode it is the
* complement of rel, in conventional mode it is high only while driving.
XMN19 ft    rel   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN20 ft    csenb w3    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN21 w3    dwb   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP19 w4    csenb VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP20 w4    dwb   VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP21 ft    rel   w4    VDD  sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMP22 ftb   ft    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN22 ftb   ft    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Driver data latch, open while the footer is off
* ------------------------------------------------------------------------------
* It takes the new bit only while the driver is released (sharing mode) or
* idle (conventional mode), so the bitlines keep the old data between writes.
XMP23 q1    dl    VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMP24 qb    ft    q1    VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN24 qb    ftb   q2    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN23 q2    dl    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP25 q     qb    VDD   VDD  sg13_lv_pmos w=0.22u l=0.13u ad=0.075p as=0.075p pd=1.12u ps=1.12u
XMN25 q     qb    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP26 q3    q     VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP27 qb    ftb   q3    VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN27 qb    ft    q4    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN26 q4    q     VSS   VSS  sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Bitline driver
* ------------------------------------------------------------------------------
* Two inverters share one header and one footer, so a release toggles two
* gates only. Sized to take 37 fF from mid-rail to a rail inside the write
* time from DWEN to WDONE at ss. In conventional mode the header stays on and
* the footer drives.
XMPH  hd    rel   VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMNF  fd    ft    VSS   VSS  sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMP28 WBL   qb    hd    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN28 WBL   qb    fd    VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u
XMP29 WBLB  q     hd    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN29 WBLB  q     fd    VSS  sg13_lv_nmos w=0.50u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* Conventional precharge
* ------------------------------------------------------------------------------
* pre = NOR3(CSEN, WEN, DWEN): both bitlines high between conventional writes,
* from DWEN falling, after the wordline
XMP30 p1    CSEN  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP31 p2    DWEN  p1    VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP32 pre   WEN   p2    VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN30 pre   CSEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN31 pre   DWEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN32 pre   WEN   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP33 preb  pre   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN33 preb  pre   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP34 WBL   preb  VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMP35 WBLB  preb  VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------------------------
* Sharing switch
* ------------------------------------------------------------------------------
* SWG = NOR3(ft, IWEN, csenb): on once the footer is off, until IWEN. After
* DWEN the footer stays on to the end of the write, so no order of falling
* edges reopens it.
XMP36 s1    csenb VDD   VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMP37 s2    IWEN  s1    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMP38 SWG   ft    s2    VDD  sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN36 SWG   csenb VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN37 SWG   IWEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN38 SWG   ft    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP39 swgb  SWG   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN39 swgb  SWG   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 2 um each, from the ss budget: with 1 um the bitlines need about 2 ns at ss
* to meet within 40 mV, and the guarded window then ends the write 5 ns after
* CLK. The gates cost about 4 fJ a flip more than at 1 um.
XMN40 WBL   SWG   WBLB  VSS  sg13_lv_nmos w=2.00u l=0.13u ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMP40 WBL   swgb  WBLB  VDD  sg13_lv_pmos w=2.00u l=0.13u ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

.ends hoycs_wrcol
