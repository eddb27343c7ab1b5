* ----------------------------------------------------------------------------
* hoycs_sa.spice
* Trim comparator: preamplifier, StrongARM and decision latch
* ----------------------------------------------------------------------------

.subckt hoycs_sa INP INM SWG IWEN TEN DWEN PASS DWENR VDD VSS

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
XMN1   iwenb     IWEN      VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u   ; minimum, IWEN settles long before SWG falls
XMP1   iwenb     IWEN      VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN2   clock     SWG       VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; evaluates while TEN and IWEN are high and SWG is low
XMN3   clock     iwenb     VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN4   clock     tenb      VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP2   clock1    tenb      VDD       VDD       sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u   ; SWG nearest the output, one gate from switch off to evaluation
XMP3   clock2    iwenb     clock1    VDD       sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMP4   clock     SWG       clock2    VDD       sg13_lv_pmos w=1.5u  l=0.13u ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMN6   tenb      TEN       VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP6   tenb      TEN       VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* An input pair of the area the offset needs, placed directly in the StrongARM,
* kicked the 30 fF replica bitline by 50 to 90 mV, so the bitline sees this static
* stage instead. It draws 5 to 31 uA, and only while TEN is high.
* Its input capacitance is 5.5 fF idle but 13 to 16 fF while TEN is high, so a
* matching copy on the other bitline must see the same TEN.
XMP7   amptail   tenb      VDD       VDD       sg13_lv_pmos w=2u    l=0.5u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; long channel limits the current at ff
XMP8   ampp      INP       amptail   VDD       sg13_lv_pmos w=4u    l=0.4u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   ; 1.6 um2 each, a larger pair loads INP with more than the bitline itself
XMP9   ampm      INM       amptail   VDD       sg13_lv_pmos w=4u    l=0.4u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMN7   ampp      ampp      VSS       VSS       sg13_lv_nmos w=0.8u  l=3u    ad=0.272p as=0.272p pd=2.28u  ps=2.28u   ; long loads set a gain of 2.2 to 2.7
XMN8   ampm      ampm      VSS       VSS       sg13_lv_nmos w=0.8u  l=3u    ad=0.272p as=0.272p pd=2.28u  ps=2.28u

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------
XMN9   tail      clock     VSS       VSS       sg13_lv_nmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; tail
XMN10  sidep     ampp      tail      VSS       sg13_lv_nmos w=2u    l=0.5u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; input pair, its offset is divided by the preamplifier gain
XMN11  sidem     ampm      tail      VSS       sg13_lv_nmos w=2u    l=0.5u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMN12  passlow   faillow   sidep     VSS       sg13_lv_nmos w=2u    l=0.3u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; cross-coupled pairs
XMN13  faillow   passlow   sidem     VSS       sg13_lv_nmos w=2u    l=0.3u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMP10  passlow   faillow   VDD       VDD       sg13_lv_pmos w=1.5u  l=0.3u  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMP11  faillow   passlow   VDD       VDD       sg13_lv_pmos w=1.5u  l=0.3u  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMP12  passlow   clock     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u   ; precharge
XMP13  faillow   clock     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP14  sidep     clock     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP15  sidem     clock     VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* Decision latch
* ----------------------------------------------------------------------------
* Both outputs dip together before they split, so the detectors trip low.
XMN14  setpass   passlow   VSS       VSS       sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u   ; low trip point
XMP16  setpass   passlow   VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN15  setfail   faillow   VSS       VSS       sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP17  setfail   faillow   VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN16  state     setfail   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; NOR latch
XMN17  state     stateb    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP18  statem    setfail   VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP19  state     stateb    statem    VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN18  stateb    setpass   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN19  stateb    state     VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP20  statebm   setpass   VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP21  stateb    state     statebm   VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN20  PASS      stateb    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; output buffer
XMP22  PASS      stateb    VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* Driver release
* ----------------------------------------------------------------------------
XMN21  waiting   setpass   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; high while TEN is high and the latch is unresolved
XMN22  waiting   setfail   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN23  waiting   tenb      VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP23  wait1     setpass   VDD       VDD       sg13_lv_pmos w=0.9u  l=0.13u ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMP24  wait2     setfail   wait1     VDD       sg13_lv_pmos w=0.9u  l=0.13u ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMP25  waiting   tenb      wait2     VDD       sg13_lv_pmos w=0.9u  l=0.13u ad=0.306p as=0.306p pd=2.48u  ps=2.48u
XMN24  dwenb     DWEN      VSS       VSS       sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP26  dwenb     DWEN      VDD       VDD       sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN25  DWENR     dwenb     VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   ; drives the replica driver enable, about 4 fF
XMN26  DWENR     waiting   VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP27  dwenr1    dwenb     VDD       VDD       sg13_lv_pmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u
XMP28  DWENR     waiting   dwenr1    VDD       sg13_lv_pmos w=1.2u  l=0.13u ad=0.408p as=0.408p pd=3.08u  ps=3.08u

.ends hoycs_sa
