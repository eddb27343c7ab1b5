* ----------------------------------------------------------------------------
* hoycs_sa.spice
* Trim comparator: differential StrongARM with sampled threshold
* ----------------------------------------------------------------------------

.subckt hoycs_sa INP INM VREF SWG IWEN RWEN TRIM_EN DWEN PASS DWENR VDD VSS

* ----------------------------------------------------------------------------
* Arming
* ----------------------------------------------------------------------------
* armed is set by the switch gate and cleared when RWEN falls, so a replica
* write whose switch never opened is never decided and PASS stays cleared.
XMN1   rwenb     RWEN      VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u   ; static during the window, minimum
XMP1   rwenb     RWEN      VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN2   iwenb     IWEN      VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP2   iwenb     IWEN      VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN3   armedb    SWG       VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u   ; NOR latch, minimum
XMN4   armedb    armed     VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP3   arm1      SWG       VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP4   armedb    armed     arm1      VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN5   armed     rwenb     VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMN6   armed     armedb    VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP5   arm2      rwenb     VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP6   armed     armedb    arm2      VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* clock = NOR3(armedb, iwenb, SWG): evaluates once the window has closed
XMN7   clock     armedb    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN8   clock     iwenb     VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN9   clock     SWG       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP7   clk1      armedb    VDD       VDD       sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u   ; drives the tail and four precharge gates
XMP8   clk2      iwenb     clk1      VDD       sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMP9   clock     SWG       clk2      VDD       sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u   ; SWG nearest the output, one gate from switch off to evaluation

* ----------------------------------------------------------------------------
* Threshold reference
* ----------------------------------------------------------------------------
* The bitlines meet wherever their capacitances put them, so the decision is
* taken on INP - INM against VREF - VDD/2. Both references are sampled on
* capacitors that match the bitlines and held from window start, so at the
* decision all four inputs float on equal capacitance and the kickback, a
* large fraction of the overdrive, scales the bitline difference and the
* threshold alike. The divider runs through the whole trim procedure.
* divoff = NOR(TRIM_EN, RWEN): the pin may fall at CLK falling while a trim
* write still has to sample the midpoint, so RWEN keeps the divider on
XMN10  divoff    TRIM_EN   VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u   ; static, minimum
XMN11  divoff    RWEN      VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP10  div1      TRIM_EN   VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP11  divoff    RWEN      div1      VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN12  divon     divoff    VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP12  divon     divoff    VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP13  divtop    divoff    VDD       VDD       sg13_lv_pmos w=4u    l=0.13u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   ; wide, since their on-resistance difference over 4R moves the midpoint
XMN13  divbot    divon     VSS       VSS       sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XRTOP  divtop    divmid    VSS       rppd      w=1u      l=77u     ; 20 kohm each, 30 uA at tt in trim only, sheet mismatch needs the area
XRBOT  divmid    divbot    VSS       rppd      w=1u      l=77u
* VREF is brought in through the divider's own 10 kohm, so each switch sees the
* same source and the charge it injects on opening lands alike on both sides
XRREF  VREF      refin     VSS       rppd      w=1u      l=38.5u

* track while not armed
XMN14  track     armed     VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; buffers for 13 fF of switch gates
XMP14  track     armed     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN15  trackb    track     VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP15  trackb    track     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN16  midheld   track     divmid    VSS       sg13_lv_nmos w=3u    l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u   ; about 24 kohm at ss and mid-rail, scaled from a 1 um switch
XMP16  midheld   trackb    divmid    VDD       sg13_lv_pmos w=3u    l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMN17  refheld   track     refin     VSS       sg13_lv_nmos w=3u    l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMP17  refheld   trackb    refin     VDD       sg13_lv_pmos w=3u    l=0.13u ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XCMID  midheld   VSS       cap_cmim  w=4.6u    l=4.6u    ; 32 fF, with its input device a bitline's 37 fF
XCREF  refheld   VSS       cap_cmim  w=4.6u    l=4.6u

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------
* NMOS inputs: at VDD/2 they carry seven to ten times the current of PMOS ones,
* and a PMOS version did not decide within 0.8 ns at tt. Each side sums a
* bitline and a reference, so the pass side wins when INP - INM < VREF - VDD/2.
* Between decisions the inputs' channels are off and load each bitline with
* their depletion and overlap capacitance alone.
XMN18  tail      clock     VSS       VSS       sg13_lv_nmos w=4u    l=0.13u ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   ; tail
XMN19  sidep     INP       tail      VSS       sg13_lv_nmos w=3u    l=0.5u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u   ; 1.5 um2: a larger pair kicks its gates by most of their overdrive
XMN20  sidep     midheld   tail      VSS       sg13_lv_nmos w=3u    l=0.5u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMN21  sidem     INM       tail      VSS       sg13_lv_nmos w=3u    l=0.5u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMN22  sidem     refheld   tail      VSS       sg13_lv_nmos w=3u    l=0.5u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMN23  faillow   passlow   sidep     VSS       sg13_lv_nmos w=1u    l=0.26u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; cross-coupled pairs
XMN24  passlow   faillow   sidem     VSS       sg13_lv_nmos w=1u    l=0.26u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP18  faillow   passlow   VDD       VDD       sg13_lv_pmos w=1u    l=0.26u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP19  passlow   faillow   VDD       VDD       sg13_lv_pmos w=1u    l=0.26u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMP20  faillow   clock     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u   ; precharge
XMP21  passlow   clock     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP22  sidep     clock     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP23  sidem     clock     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* Decision latch
* ----------------------------------------------------------------------------
* Both outputs dip together before they split, so the detectors trip low.
XMN25  setpass   passlow   VSS       VSS       sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u   ; low trip point
XMP24  setpass   passlow   VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN26  setfail   faillow   VSS       VSS       sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP25  setfail   faillow   VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* clear = NOR(rwenb, IWEN): high from the start of a replica write to its window end
XMN27  clear     rwenb     VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMN28  clear     IWEN      VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP26  clr1      rwenb     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP27  clear     IWEN      clr1      VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
* state = NOR3(setfail, clear, stateb), stateb = NOR(setpass, state)
XMN29  state     setfail   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN30  state     clear     VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN31  state     stateb    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP28  st1       setfail   VDD       VDD       sg13_lv_pmos w=0.9u  l=0.13u ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMP29  st2       clear     st1       VDD       sg13_lv_pmos w=0.9u  l=0.13u ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMP30  state     stateb    st2       VDD       sg13_lv_pmos w=0.9u  l=0.13u ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMN32  stateb    setpass   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN33  stateb    state     VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP31  st3       setpass   VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP32  stateb    state     st3       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN34  PASS      stateb    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; output buffer
XMP33  PASS      stateb    VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* Driver release
* ----------------------------------------------------------------------------
* The replica's driver enable waits while the comparator is armed and still
* undecided, so the bitlines stay as the window left them.
* waiting = NOR3(armedb, setpass, setfail)
XMN35  waiting   armedb    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN36  waiting   setpass   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN37  waiting   setfail   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP34  wt1       armedb    VDD       VDD       sg13_lv_pmos w=0.9u  l=0.13u ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMP35  wt2       setpass   wt1       VDD       sg13_lv_pmos w=0.9u  l=0.13u ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMP36  waiting   setfail   wt2       VDD       sg13_lv_pmos w=0.9u  l=0.13u ad=0.306p as=0.306p pd=2.48u  ps=2.48u
* DWENR = NOR(dwenb, waiting)
XMN38  dwenb     DWEN      VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP37  dwenb     DWEN      VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN39  DWENR     dwenb     VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; the replica driver enable, about 4 fF
XMN40  DWENR     waiting   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP38  dwenr1    dwenb     VDD       VDD       sg13_lv_pmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XMP39  DWENR     waiting   dwenr1    VDD       sg13_lv_pmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u

.ends hoycs_sa
