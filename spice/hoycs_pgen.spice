* ----------------------------------------------------------------------------
* hoycs_pgen.spice
* Sharing window SHR, delayed write enable and write end
* ----------------------------------------------------------------------------

* VDDS feeds the SHR driver and VDDD the DWEN driver, so the energy testbench
* can split each net's share from the generator's own. The macro ties them.
.subckt hoycs_pgen WACT TRIM0 TRIM1 TRIM2 SHR IWEN DWEN WDONEB VDDS VDDD VDD VSS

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
* Trimmed stages and IWEN
* ----------------------------------------------------------------------------
XD1    WACT      first     TRIM0     TRIM1     TRIM2     VBN       VDD       VSS       hoycs_delay
XD2    first     second    TRIM0     TRIM1     TRIM2     VBN       VDD       VSS       hoycs_delay
XMN2   iwenb     WACT      iwen1     VSS       sg13_lv_nmos w=0.4u   l=0.13u  ad=0.136p as=0.136p pd=1.48u  ps=1.48u
XMN3   iwen1     second    VSS       VSS       sg13_lv_nmos w=0.4u   l=0.13u  ad=0.136p as=0.136p pd=1.48u  ps=1.48u
XMP6   iwenb     WACT      VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP7   iwenb     second    VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN4   IWEN      iwenb     VSS       VSS       sg13_lv_nmos w=0.2u   l=0.13u  ad=0.068p as=0.068p pd=1.08u  ps=1.08u  ; the comparator and the DWEN gate only
XMP8   IWEN      iwenb     VDD       VDD       sg13_lv_pmos w=0.4u   l=0.13u  ad=0.136p as=0.136p pd=1.48u  ps=1.48u

* ----------------------------------------------------------------------------
* SHR, from WACT rising to IWEN rising
* ----------------------------------------------------------------------------
XMN5   shrb      WACT      shr1      VSS       sg13_lv_nmos w=0.8u   l=0.13u  ad=0.272p as=0.272p pd=2.28u  ps=2.28u
XMN6   shr1      iwenb     VSS       VSS       sg13_lv_nmos w=0.8u   l=0.13u  ad=0.272p as=0.272p pd=2.28u  ps=2.28u
XMP9   shrb      WACT      VDD       VDD       sg13_lv_pmos w=0.5u   l=0.13u  ad=0.17p as=0.17p pd=1.68u  ps=1.68u
XMP10  shrb      iwenb     VDD       VDD       sg13_lv_pmos w=0.5u   l=0.13u  ad=0.17p as=0.17p pd=1.68u  ps=1.68u
XMN7   SHR       shrb      VSS       VSS       sg13_lv_nmos w=1.2u   l=0.13u  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u  ; about 40 fF of columns, replica and wire
XMP11  SHR       shrb      VDDS      VDDS      sg13_lv_pmos w=2.4u   l=0.13u  ad=0.816p  as=0.816p  pd=5.48u  ps=5.48u

* ----------------------------------------------------------------------------
* Dummy capture at the far end of SHR
* ----------------------------------------------------------------------------
* A flip column's capture node, its inverter and the switch gates they drive,
* the NOR's input standing for the NMOS gate. It rises and falls with the
* columns' switch gates, so DWEN follows their turn-off over corners, loads
* and mismatch. The precharge and the inverter are twice a column's, because
* the drawn dummy carries about 7 fF more wiring.
XMP12  dcap      SHR       VDD       VDD       sg13_lv_pmos w=0.6u  l=0.13u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN8   dcap      VDD       dc1       VSS       sg13_lv_nmos w=0.40u  l=0.13u  ad=0.136p as=0.136p pd=1.48u  ps=1.48u
XMN9   dc1       VDD       dc2       VSS       sg13_lv_nmos w=0.40u  l=0.13u  ad=0.136p as=0.136p pd=1.48u  ps=1.48u
XMN10  dc2       SHR       VSS       VSS       sg13_lv_nmos w=0.40u  l=0.13u  ad=0.136p as=0.136p pd=1.48u  ps=1.48u
XMP13  dcapb     dcap      VDD       VDD       sg13_lv_pmos w=0.8u  l=0.13u  ad=0.272p as=0.272p pd=2.28u  ps=2.28u
XMN11  dcapb     dcap      VSS       VSS       sg13_lv_nmos w=0.4u  l=0.13u  ad=0.136p as=0.136p pd=1.48u  ps=1.48u
XMP14  VDD       dcap      VDD       VDD       sg13_lv_pmos w=1.20u  l=0.13u  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u  ; the switch PMOS gate as a load

* ----------------------------------------------------------------------------
* DWEN, three gates after the dummy switch gate falls
* ----------------------------------------------------------------------------
* dwenpre = NOR(dcapb, iwenb): high from the window's end to the write's end
XMN13  dwenpre   dcapb     VSS       VSS       sg13_lv_nmos w=0.5u   l=0.13u  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMN14  dwenpre   iwenb     VSS       VSS       sg13_lv_nmos w=0.5u   l=0.13u  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP15  dw1       iwenb     VDD       VDD       sg13_lv_pmos w=2u   l=0.13u  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP16  dwenpre   dcapb     dw1       VDD       sg13_lv_pmos w=2u   l=0.13u  ad=0.68p as=0.68p pd=4.68u ps=4.68u
* dwenb = NAND(dwenpre, WDONEB): WDONEB ends DWEN at once, two gates before
* the control block's WACT
XMN15  dwenb     dwenpre   dw2       VSS       sg13_lv_nmos w=1.5u   l=0.13u  ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMN26  dw2       WDONEB    VSS       VSS       sg13_lv_nmos w=1.5u   l=0.13u  ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMP17  dwenb     dwenpre   VDD       VDD       sg13_lv_pmos w=2.5u   l=0.13u  ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMP28  dwenb     WDONEB    VDD       VDD       sg13_lv_pmos w=2.5u   l=0.13u  ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMN16  DWEN      dwenb     VSS       VSS       sg13_lv_nmos w=3u   l=0.13u  ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u  ; about 60 fF of columns, control, replica and wire
XMP18  DWEN      dwenb     VDDD      VDDD      sg13_lv_pmos w=6u   l=0.13u  ad=2.04p  as=2.04p  pd=12.68u  ps=12.68u

* ----------------------------------------------------------------------------
* WDONEB
* ----------------------------------------------------------------------------
XMN17  write1    DWEN      VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u  ; write time, about 0.8 ns at ss from DWEN with the drawn wiring
XMP19  write1    DWEN      VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN18  write2    write1    VSS       VSS       sg13_lv_nmos w=0.15u  l=0.13u  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMP20  write2    write1    VDD       VDD       sg13_lv_pmos w=0.3u   l=0.13u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMN19  write3    write2    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u  ; twice minimum, since the drawn chain's wiring slowed it from 0.8 to 1.8 ns at ss
XMP21  write3    write2    VDD       VDD       sg13_lv_pmos w=0.6u   l=0.13u   ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN20  write4    write3    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP22  write4    write3    VDD       VDD       sg13_lv_pmos w=0.6u   l=0.13u   ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN21  write5    write4    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP23  write5    write4    VDD       VDD       sg13_lv_pmos w=0.6u   l=0.13u   ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN22  write6    write5    VSS       VSS       sg13_lv_nmos w=0.3u  l=0.13u   ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMP24  write6    write5    VDD       VDD       sg13_lv_pmos w=0.6u   l=0.13u   ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN23  WDONEB    WACT      wdone1    VSS       sg13_lv_nmos w=0.6u   l=0.13u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMN24  wdone1    write6    VSS       VSS       sg13_lv_nmos w=0.6u   l=0.13u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP25  WDONEB    WACT      VDD       VDD       sg13_lv_pmos w=0.6u   l=0.13u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
XMP26  WDONEB    write6    VDD       VDD       sg13_lv_pmos w=0.6u   l=0.13u  ad=0.204p as=0.204p pd=1.88u  ps=1.88u

.ends hoycs_pgen
