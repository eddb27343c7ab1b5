* ----------------------------------------------------------------------------
* hoycs_pgen.spice
* Sharing window, delayed write enable and write end
* ----------------------------------------------------------------------------

.subckt hoycs_pgen WACT CK TRIM0 TRIM1 TRIM2 IWEN DWEN HOLD HOLDB WDONE VDD VSS

* ----------------------------------------------------------------------------
* Leg bias, VBN = 5/9 VDD
* ----------------------------------------------------------------------------
* The legs' gate drive sets how the window scales from ss to ff. At 0.6 VDD
* the ss window needed five codes more than the ff one, and at VDD/2 the legs
* are so far below threshold at ss that one code step doubles the window.
XMP1   bias89    bias89    VDD       VDD       sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  ; nine equal diodes, each body on its own source
XMP2   bias78    bias78    bias89    bias89    sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP3   bias67    bias67    bias78    bias78    sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP4   VBN       VBN       bias67    bias67    sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP5   bias44    bias44    VBN       VBN       sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP43  bias33    bias33    bias44    bias44    sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP44  bias22    bias22    bias33    bias33    sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP45  bias11    bias11    bias22    bias22    sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP46  VSS       VSS       bias11    bias11    sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XC1    VBN       VSS       cap_cmim  w=5u      l=5u   ; about 37 fF of MIM: a 2u x 2u NMOS of thin oxide leaked enough gate current to hold VBN 68 mV low at ss

* ----------------------------------------------------------------------------
* Window
* ----------------------------------------------------------------------------
* The switch of a flip column opens after WEN, its local inverter, the release
* NOR, the footer AOI and the switch NOR. WEN rises with CK, before WACT, so the
* six stages below end about as the switch opens at tt, less the fixed IWEN
* path behind the trimmed stages, and follow the column's logic delay.
XMN25  lead1     WACT      VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u  ; release-path replica, minimum gates as in the column
XMP29  lead1     WACT      VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN26  lead2     lead1     VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP30  lead2     lead1     VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN27  lead3     lead2     VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP31  lead3     lead2     VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN28  lead4     lead3     VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP32  lead4     lead3     VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN29  lead5     lead4     VSS       VSS       sg13_lv_nmos w=0.15u  l=0.26u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u  ; long channels stand in for the column's stacked gates
XMP33  lead5     lead4     VDD       VDD       sg13_lv_pmos w=0.3u   l=0.26u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN30  lead6     lead5     VSS       VSS       sg13_lv_nmos w=0.15u  l=0.26u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP34  lead6     lead5     VDD       VDD       sg13_lv_pmos w=0.3u   l=0.26u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XD1    lead6     first     TRIM0     TRIM1     TRIM2     VBN       VDD       VSS       hoycs_delay
XD2    first     second    TRIM0     TRIM1     TRIM2     VBN       VDD       VSS       hoycs_delay

* IWEN driver
XMN2   iwenb     WACT      iwen1     VSS       sg13_lv_nmos w=0.8u   l=0.13u  ad=0.272p as=0.272p pd=2.28u  ps=2.28u  ; WACT gates IWEN and DWEN, so both fall two gates after it
XMN3   iwen1     second    VSS       VSS       sg13_lv_nmos w=0.8u   l=0.13u  ad=0.272p as=0.272p pd=2.28u  ps=2.28u
XMP6   iwenb     WACT      VDD       VDD       sg13_lv_pmos w=0.8u   l=0.13u  ad=0.272p as=0.272p pd=2.28u  ps=2.28u
XMP7   iwenb     second    VDD       VDD       sg13_lv_pmos w=0.8u   l=0.13u  ad=0.272p as=0.272p pd=2.28u  ps=2.28u
XMN4   IWEN      iwenb     VSS       VSS       sg13_lv_nmos w=1.5u   l=0.13u  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  ; about 60 fF of columns, replica and wire
XMP8   IWEN      iwenb     VDD       VDD       sg13_lv_pmos w=3u     l=0.13u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u

* ----------------------------------------------------------------------------
* DWEN
* ----------------------------------------------------------------------------
XMN7   dwenb     IWEN      dwen1     VSS       sg13_lv_nmos w=0.7u   l=0.13u  ad=0.238p as=0.238p pd=2.08u  ps=2.08u  ; two gates after IWEN, against one from IWEN to SWG in the column
XMN8   dwen1     WACT      VSS       VSS       sg13_lv_nmos w=0.7u   l=0.13u  ad=0.238p as=0.238p pd=2.08u  ps=2.08u  ; 0.7u holds DWEN back for the gap, which was 26 ps at ff (mean - 3 sigma) on the drawn core with 0.9u
XMP11  dwenb     IWEN      VDD       VDD       sg13_lv_pmos w=0.9u   l=0.13u  ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMP12  dwenb     WACT      VDD       VDD       sg13_lv_pmos w=0.9u   l=0.13u  ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMN9   DWEN      dwenb     VSS       VSS       sg13_lv_nmos w=2.2u   l=0.13u  ad=0.748p as=0.748p pd=5.08u  ps=5.08u  ; about 80 fF of columns, control, replica and wire
XMP13  DWEN      dwenb     VDD       VDD       sg13_lv_pmos w=4.4u   l=0.13u  ad=1.5p   as=1.5p   pd=9.48u  ps=9.48u

* ----------------------------------------------------------------------------
* WDONE
* ----------------------------------------------------------------------------
XMN10  write1    DWEN      VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u  ; write time, 790 ps at ss from DWEN
XMP14  write1    DWEN      VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN11  write2    write1    VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP15  write2    write1    VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN12  write3    write2    VSS       VSS       sg13_lv_nmos w=0.15u  l=0.4u   ad=0.051p as=0.051p pd=0.98u  ps=0.98u  ; long channels scale with logic delay at fewer stages
XMP16  write3    write2    VDD       VDD       sg13_lv_pmos w=0.3u   l=0.4u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN13  write4    write3    VSS       VSS       sg13_lv_nmos w=0.15u  l=0.4u   ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP17  write4    write3    VDD       VDD       sg13_lv_pmos w=0.3u   l=0.4u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN14  write5    write4    VSS       VSS       sg13_lv_nmos w=0.15u  l=0.4u   ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP18  write5    write4    VDD       VDD       sg13_lv_pmos w=0.3u   l=0.4u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN15  write6    write5    VSS       VSS       sg13_lv_nmos w=0.15u  l=0.4u   ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP19  write6    write5    VDD       VDD       sg13_lv_pmos w=0.3u   l=0.4u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN16  wdoneb    WACT      wdone1    VSS       sg13_lv_nmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN17  wdone1    write6    VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP20  wdoneb    WACT      VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP21  wdoneb    write6    VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN18  WDONE     wdoneb    VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP22  WDONE     wdoneb    VDD       VDD       sg13_lv_pmos w=0.6u   l=0.13u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* HOLD and HOLDB
* ----------------------------------------------------------------------------
* CK closes the input latches two gates after CLK rising, long before WACT
* could, so the hold time of WE, WA and D stays short. WACT and DWEN then keep
* them closed to the end of the write.
XMN24  holdlow   CK        VSS       VSS       sg13_lv_nmos w=0.4u   l=0.13u  ad=0.136p as=0.136p pd=1.48u  ps=1.48u  ; the fast path of the write start
XMN19  holdlow   WACT      VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u  ; HOLD falls after both WACT and DWEN, 320 ps after DWEN at ss
XMN20  holdlow   DWEN      VSS       VSS       sg13_lv_nmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP28  hold0     CK        VDD       VDD       sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP23  hold1     WACT      hold0     VDD       sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP24  holdlow   DWEN      hold1     VDD       sg13_lv_pmos w=1u     l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMN21  HOLD      holdlow   VSS       VSS       sg13_lv_nmos w=0.6u   l=0.13u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u  ; about 15 fF each, the control block latches and 30 um of wire
XMP25  HOLD      holdlow   VDD       VDD       sg13_lv_pmos w=1.2u   l=0.13u  ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XMN22  holdhigh  holdlow   VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP26  holdhigh  holdlow   VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN23  HOLDB     holdhigh  VSS       VSS       sg13_lv_nmos w=0.6u   l=0.13u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP27  HOLDB     holdhigh  VDD       VDD       sg13_lv_pmos w=1.2u   l=0.13u  ad=0.408p as=0.408p pd=3.08u  ps=3.08u

.ends hoycs_pgen
