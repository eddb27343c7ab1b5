* ----------------------------------------------------------------------------
* hoycs_rdcol.spice
* Read column: precharge, keeper, skewed sense, output latch
* ----------------------------------------------------------------------------

.subckt hoycs_rdcol RBL PREB RLAT Q VDD VSS

* Precharge and keeper
XPRE   RBL   PREB  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; RBL from 0 V in under 1 ns at ss
XKEEP  RBL   SB    VDD   VDD  sg13_lv_pmos w=0.15u l=2.00u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; a few uA, far above cell leakage, little fight at sf

* Skewed sense inverter
* At ss 0 C both devices are near threshold around the trip point, so SB only
* moves once RBL is well below it. The wide PMOS shortens that delay.
XSENP  SB    RBL   VDD   VDD  sg13_lv_pmos w=2.00u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; high trip point, fast SB rise
XSENN  SB    RBL   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; minimum, restores SB during precharge

* Latch enable complement
XRLBP  RLATB RLAT  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRLBN  RLATB RLAT  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Clocked inverter onto Q, transparent while RLAT is high
* Q is the latch node itself, which saves a stage on the read path.
XCIP1  CIPM  SB    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; Q rise into 10 fF
XCIP2  Q     RLATB CIPM  VDD  sg13_lv_pmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; Q rise into 10 fF
XCIN2  Q     RLAT  CINM  VSS  sg13_lv_nmos w=1.50u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; Q fall is the critical read edge
XCIN1  CINM  SB    VSS   VSS  sg13_lv_nmos w=1.50u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; Q fall is the critical read edge

* Hold loop, active while RLAT is low
XFIP   QN    Q     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XFIN   QN    Q     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XFBP1  FBPM  QN    VDD   VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u   ; holds the pin load firmly
XFBP2  Q     RLAT  FBPM  VDD  sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u   ; holds the pin load firmly
XFBN2  Q     RLATB FBNM  VSS  sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u   ; holds the pin load firmly
XFBN1  FBNM  QN    VSS   VSS  sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u   ; holds the pin load firmly

.ends hoycs_rdcol
