* ----------------------------------------------------------------------------
* hoycs_pgen.spice
* Sharing window, delayed write enable and write end
* ----------------------------------------------------------------------------

.subckt hoycs_pgen WACT CK TRIM0 TRIM1 TRIM2 IWEN DWEN HOLD HOLDB WDONE VDD VSS

* ----------------------------------------------------------------------------
* Leg bias, VBN = 0.6 VDD
* ----------------------------------------------------------------------------
XMP1   bias80    bias80    VDD       VDD       sg13_lv_pmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; five equal diodes, each body on its own source
XMP2   VBN       VBN       bias80    bias80    sg13_lv_pmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP3   bias40    bias40    VBN       VBN       sg13_lv_pmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP4   bias20    bias20    bias40    bias40    sg13_lv_pmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP5   VSS       VSS       bias20    bias20    sg13_lv_pmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMN1   VSS       VBN       VSS       VSS       sg13_lv_nmos w=2u    l=2u    ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; decoupling, keeps VBN within 2 mV during a write

* ----------------------------------------------------------------------------
* Window
* ----------------------------------------------------------------------------
* The switch of a flip column opens only after WEN, the release NAND, the
* driver AOI, both driver gates and the switch NOR, about 560 ps after WACT at
* tt. The trimmed stages start after a chain of the same depth, so the window
* is counted from the switch turning on and tracks it in logic delay too.
XMN25  lead1     WACT      VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u   ; release-path replica, minimum gates as in the column
XMP29  lead1     WACT      VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN26  lead2     lead1     VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP30  lead2     lead1     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN27  lead3     lead2     VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP31  lead3     lead2     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN28  lead4     lead3     VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP32  lead4     lead3     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN29  lead5     lead4     VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u   ; long channels stand in for the column's stacked gates
XMP33  lead5     lead4     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN30  lead6     lead5     VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP34  lead6     lead5     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN31  lead7     lead6     VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP35  lead7     lead6     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN32  lead8     lead7     VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP36  lead8     lead7     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN33   lead9     lead8     VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP37   lead9     lead8     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN34   lead10    lead9     VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP38   lead10    lead9     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN35   lead11    lead10    VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP39   lead11    lead10    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN36   lead12    lead11    VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP40   lead12    lead11    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN37   lead13    lead12    VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP41   lead13    lead12    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN38   lead14    lead13    VSS       VSS       sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP42   lead14    lead13    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.26u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XD1    lead14    first     TRIM0     TRIM1     TRIM2     VBN       VDD       VSS       hoycs_delay
XD2    first     second    TRIM0     TRIM1     TRIM2     VBN       VDD       VSS       hoycs_delay

* IWEN driver
XMN2   iwenb     WACT      iwen1     VSS       sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; WACT gates IWEN and DWEN, so both fall two gates after it
XMN3   iwen1     second    VSS       VSS       sg13_lv_nmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP6   iwenb     WACT      VDD       VDD       sg13_lv_pmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP7   iwenb     second    VDD       VDD       sg13_lv_pmos w=1u    l=0.13u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMN4   IWEN      iwenb     VSS       VSS       sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; about 90 fF of columns and wire
XMP8   IWEN      iwenb     VDD       VDD       sg13_lv_pmos w=4u    l=0.13u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* ----------------------------------------------------------------------------
* DWEN
* ----------------------------------------------------------------------------
XMN7   dwenb     IWEN      dwen1     VSS       sg13_lv_nmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u   ; two gates after IWEN, against one from IWEN to SWG in the column
XMN8   dwen1     WACT      VSS       VSS       sg13_lv_nmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XMP11  dwenb     IWEN      VDD       VDD       sg13_lv_pmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XMP12  dwenb     WACT      VDD       VDD       sg13_lv_pmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XMN9   DWEN      dwenb     VSS       VSS       sg13_lv_nmos w=3u    l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u   ; about 110 fF of columns, control and wire
XMP13  DWEN      dwenb     VDD       VDD       sg13_lv_pmos w=6u    l=0.13u ad=2.04p  as=2.04p  pd=12.68u ps=12.68u

* ----------------------------------------------------------------------------
* WDONE
* ----------------------------------------------------------------------------
XMN10  write1    DWEN      VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u   ; write time, 790 ps at ss from DWEN
XMP14  write1    DWEN      VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN11  write2    write1    VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP15  write2    write1    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN12  write3    write2    VSS       VSS       sg13_lv_nmos w=0.15u l=0.4u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u   ; long channels scale with logic delay at fewer stages
XMP16  write3    write2    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN13  write4    write3    VSS       VSS       sg13_lv_nmos w=0.15u l=0.4u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP17  write4    write3    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN14  write5    write4    VSS       VSS       sg13_lv_nmos w=0.15u l=0.4u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP18  write5    write4    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN15  write6    write5    VSS       VSS       sg13_lv_nmos w=0.15u l=0.4u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP19  write6    write5    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.4u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN16  wdoneb    WACT      wdone1    VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN17  wdone1    write6    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP20  wdoneb    WACT      VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP21  wdoneb    write6    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN18  WDONE     wdoneb    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP22  WDONE     wdoneb    VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* HOLD and HOLDB
* ----------------------------------------------------------------------------
* CK closes the input latches two gates after CLK rising, long before WACT
* could, so the hold time of WE, WA and D stays short. WACT and DWEN then keep
* them closed to the end of the write.
XMN24  holdlow   CK        VSS       VSS       sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u   ; the fast path of the write start
XMN19  holdlow   WACT      VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; HOLD falls after both WACT and DWEN, 320 ps after DWEN at ss
XMN20  holdlow   DWEN      VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP28  hold0     CK        VDD       VDD       sg13_lv_pmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMP23  hold1     WACT      hold0     VDD       sg13_lv_pmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMP24  holdlow   DWEN      hold1     VDD       sg13_lv_pmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMN21  HOLD      holdlow   VSS       VSS       sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u   ; about 110 fF each
XMP25  HOLD      holdlow   VDD       VDD       sg13_lv_pmos w=3u    l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMN22  holdhigh  holdlow   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP26  holdhigh  holdlow   VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN23  HOLDB     holdhigh  VSS       VSS       sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMP27  HOLDB     holdhigh  VDD       VDD       sg13_lv_pmos w=3u    l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u

.ends hoycs_pgen
