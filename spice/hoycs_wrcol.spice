* ------------------------------------------------------------------------------
* hoycs_wrcol.spice
* Write column: data latch, flip capture, switch, keeper, driver
* ------------------------------------------------------------------------------

* VDDB feeds the bitline devices (precharge, keeper, driver pull-ups) and VDD the
* logic. The macro ties them together.
.subckt hoycs_wrcol D DOPEN CSEN WPREB SHR DWEN WBL WBLB SWG VDDB VDD VSS

* ------------------------------------------------------------------------------
* Data latch, open while DOPEN is high
* ------------------------------------------------------------------------------
* Both sides are written by NMOS pull-downs on one foot, so DOPEN loads the
* column with a single gate and D's charge comes from the column's own supply.
XMN1  db    D     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP1  db    D     VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN2  lf    DOPEN VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN3  dlb   D     lf    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN4  dl    db    lf    VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* long pull-ups, so the two-device pull-downs win at ss
XMP2  dl    dlb   VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN5  dl    dlb   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP3  dlb   dl    VDD   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN6  dlb   dl    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Flip detector
* ------------------------------------------------------------------------------
* D = 1 passes WBLB and D = 0 passes WBL, so x is high exactly on a flip.
* While the latch flips, both its outputs are low for a moment, and both PMOS
* are on. Narrow, long PMOS keep the current that then runs from WBL to WBLB
* small, and finish x's rise to VDD long before SHR.
XMN7  x     dl    WBLB  VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP4  x     dlb   WBLB  VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN8  x     dlb   WBL   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP5  x     dl    WBL   VDD  sg13_lv_pmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Flip capture, footed domino on SHR
* ------------------------------------------------------------------------------
* x has no PMOS here, so a mid-rail x draws nothing and the node, once low,
* stays low until SHR falls. No keeper: the node droops only by leakage over
* the longest window.
XMP6  cap   SHR   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP7  cap   CSEN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* 0.4 um, so the switch opens 160 ps after SHR at ss
XMN9  cap   x     c1    VSS  sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN10 c1    CSEN  c2    VSS  sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN11 c2    SHR   VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------------------------
* Sharing switch
* ------------------------------------------------------------------------------
XMP8  SWG   cap   VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMN12 SWG   cap   VSS   VSS  sg13_lv_nmos w=0.20u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* 1.2 um each, with VREF at VDD/2 + 60 mV, so the ss search picks code 5, a
* 1.94 ns window; 1 um took code 7 at ss and ran the write past its cycle
XMN13 WBL   SWG   WBLB  VSS  sg13_lv_nmos w=1.20u l=0.13u ad=0.408p  as=0.408p  pd=3.08u ps=3.08u
XMP9  WBL   cap   WBLB  VDD  sg13_lv_pmos w=1.20u l=0.13u ad=0.408p  as=0.408p  pd=3.08u ps=3.08u

* ------------------------------------------------------------------------------
* Bitline keeper
* ------------------------------------------------------------------------------
* Long and narrow, so it yields to the driver at once while it still outruns
* 16 cells' leakage at ff. The capture node and the switch gate cut both its
* halves off while a flip column shares, and DWEN while the driver drives, so
* it neither fights them nor draws a crowbar current near mid-rail.
XMP10 kh    SWG   VDDB  VDDB sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP11 kd    DWEN  kh    VDDB sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP12 WBL   WBLB  kd    VDDB sg13_lv_pmos w=0.15u l=1.00u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP13 WBLB  WBL   kd    VDDB sg13_lv_pmos w=0.15u l=1.00u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN14 WBL   WBLB  kf    VSS  sg13_lv_nmos w=0.15u l=1.00u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN15 WBLB  WBL   kf    VSS  sg13_lv_nmos w=0.15u l=1.00u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN16 kf    cap   ke    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN17 ke    dwenb kc    VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN18 kc    CSEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Bitline driver
* ------------------------------------------------------------------------------
* A tristate on each bitline, its enables next to the bitline and enabled by
* DWEN in every column. With one header and one footer shared by both
* bitlines, a new D joined the held bitlines to the floating header and footer
* nodes, and moved them by 150 mV at ff. The pull-downs are sized for the
* conventional write, which takes a precharged bitline low from the rail and
* failed at tt with 0.5 um in the write time that a flip from mid-rail needs.
XMP14 dwenb DWEN  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMN19 dwenb DWEN  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP15 hb    dlb   VDDB  VDDB sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMP16 WBL   dwenb hb    VDDB sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN20 WBL   DWEN  fb    VSS  sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN21 fb    dlb   VSS   VSS  sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMP17 hbb   dl    VDDB  VDDB sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMP18 WBLB  dwenb hbb   VDDB sg13_lv_pmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN22 WBLB  DWEN  fbb   VSS  sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMN23 fbb   dl    VSS   VSS  sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ------------------------------------------------------------------------------
* Conventional precharge
* ------------------------------------------------------------------------------
XMP19 WBL   WPREB VDDB  VDDB sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP20 WBLB  WPREB VDDB  VDDB sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends hoycs_wrcol
