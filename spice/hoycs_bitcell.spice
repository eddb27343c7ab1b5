* ----------------------------------------------------------------------------
* hoycs_bitcell.spice
* 8T register-file cell with separate read stack
* ----------------------------------------------------------------------------

* Every NMOS here stays at minimum L on purpose. The kit's lv NMOS leaks more
* at longer L (about 2.6 nA at L=0.25u against 0.53 nA at 0.13u, ff 1.32 V
* 85 C), and W=0.2u is its least leaky width.

.subckt hoycs_bitcell WBL WBLB WWL RBL RWL VDD VSS

* Storage latch
XPUQ   Q     QB    VDD   VDD  sg13_lv_pmos w=0.15u l=0.50u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; weak against the access device, low off current
XPUQB  QB    Q     VDD   VDD  sg13_lv_pmos w=0.15u l=0.50u ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; weak against the access device, low off current
XPDQ   Q     QB    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; stronger than the access device for mid-rail bitlines
XPDQB  QB    Q     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; stronger than the access device for mid-rail bitlines

* Write access
XPGQ   WBL   WWL   Q     VSS  sg13_lv_nmos w=0.20u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u   ; least leaky width, still six times the pull-up at sf
XPGQB  WBLB  WWL   QB    VSS  sg13_lv_nmos w=0.20u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u   ; least leaky width, still six times the pull-up at sf

* Read stack
XRDA   RBL   RWL   RDMID VSS  sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u   ; RBL to the sense trip in time at ss
XRDB   RDMID QB    VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; wider, loads only QB

.ends hoycs_bitcell
