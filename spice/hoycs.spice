* ------------------------------------------------------------------------------
* hoycs.spice
* Register file write path and periphery, 16 by 16
* ------------------------------------------------------------------------------

.subckt hoycs CLK WE WA0 WA1 WA2 WA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RA0 RA1 RA2 RA3
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CSEN TRIM0 TRIM1 TRIM2 TRIM_EN RD VREF PASS VDD VSS

* ------------------------------------------------------------------------------
* Control and window generator
* ------------------------------------------------------------------------------
XCTRL  CLK WE TRIM_EN CSEN WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 DWEN WDONEB
+ WACT DOPEN ROPEN WPREB RACT WAL0 WAL1 WAL2 WAL3 WWLEN RAL0 RAL1 RAL2 RAL3 REN PREB RLAT
+ VDD VDD VDD VSS hoycs_ctrl
XCORE  WACT TRIM0 TRIM1 TRIM2 SHR IWEN DWEN WDONEB
+ D0 DOPEN CSEN WPREB WBL0 WBLB0 SWG0 VDD VDD VDD VDD VDD VSS hoycs_core

* ------------------------------------------------------------------------------
* Write columns 1 to 15
* ------------------------------------------------------------------------------
XWC1   D1   DOPEN CSEN WPREB SHR DWEN WBL1   WBLB1   SWG1   VDD VDD VSS hoycs_wrcol
XWC2   D2   DOPEN CSEN WPREB SHR DWEN WBL2   WBLB2   SWG2   VDD VDD VSS hoycs_wrcol
XWC3   D3   DOPEN CSEN WPREB SHR DWEN WBL3   WBLB3   SWG3   VDD VDD VSS hoycs_wrcol
XWC4   D4   DOPEN CSEN WPREB SHR DWEN WBL4   WBLB4   SWG4   VDD VDD VSS hoycs_wrcol
XWC5   D5   DOPEN CSEN WPREB SHR DWEN WBL5   WBLB5   SWG5   VDD VDD VSS hoycs_wrcol
XWC6   D6   DOPEN CSEN WPREB SHR DWEN WBL6   WBLB6   SWG6   VDD VDD VSS hoycs_wrcol
XWC7   D7   DOPEN CSEN WPREB SHR DWEN WBL7   WBLB7   SWG7   VDD VDD VSS hoycs_wrcol
XWC8   D8   DOPEN CSEN WPREB SHR DWEN WBL8   WBLB8   SWG8   VDD VDD VSS hoycs_wrcol
XWC9   D9   DOPEN CSEN WPREB SHR DWEN WBL9   WBLB9   SWG9   VDD VDD VSS hoycs_wrcol
XWC10  D10  DOPEN CSEN WPREB SHR DWEN WBL10  WBLB10  SWG10  VDD VDD VSS hoycs_wrcol
XWC11  D11  DOPEN CSEN WPREB SHR DWEN WBL11  WBLB11  SWG11  VDD VDD VSS hoycs_wrcol
XWC12  D12  DOPEN CSEN WPREB SHR DWEN WBL12  WBLB12  SWG12  VDD VDD VSS hoycs_wrcol
XWC13  D13  DOPEN CSEN WPREB SHR DWEN WBL13  WBLB13  SWG13  VDD VDD VSS hoycs_wrcol
XWC14  D14  DOPEN CSEN WPREB SHR DWEN WBL14  WBLB14  SWG14  VDD VDD VSS hoycs_wrcol
XWC15  D15  DOPEN CSEN WPREB SHR DWEN WBL15  WBLB15  SWG15  VDD VDD VSS hoycs_wrcol

* ------------------------------------------------------------------------------
* Decoders and array
* ------------------------------------------------------------------------------
XWDEC  WAL0 WAL1 WAL2 WAL3 WWLEN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS hoycs_decoder
XRDEC  RAL0 RAL1 RAL2 RAL3 REN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_decoder
XARR
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_array

* ------------------------------------------------------------------------------
* Read columns
* ------------------------------------------------------------------------------
XRC0   RBL0   PREB RLAT Q0   VDD VSS hoycs_rdcol
XRC1   RBL1   PREB RLAT Q1   VDD VSS hoycs_rdcol
XRC2   RBL2   PREB RLAT Q2   VDD VSS hoycs_rdcol
XRC3   RBL3   PREB RLAT Q3   VDD VSS hoycs_rdcol
XRC4   RBL4   PREB RLAT Q4   VDD VSS hoycs_rdcol
XRC5   RBL5   PREB RLAT Q5   VDD VSS hoycs_rdcol
XRC6   RBL6   PREB RLAT Q6   VDD VSS hoycs_rdcol
XRC7   RBL7   PREB RLAT Q7   VDD VSS hoycs_rdcol
XRC8   RBL8   PREB RLAT Q8   VDD VSS hoycs_rdcol
XRC9   RBL9   PREB RLAT Q9   VDD VSS hoycs_rdcol
XRC10  RBL10  PREB RLAT Q10  VDD VSS hoycs_rdcol
XRC11  RBL11  PREB RLAT Q11  VDD VSS hoycs_rdcol
XRC12  RBL12  PREB RLAT Q12  VDD VSS hoycs_rdcol
XRC13  RBL13  PREB RLAT Q13  VDD VSS hoycs_rdcol
XRC14  RBL14  PREB RLAT Q14  VDD VSS hoycs_rdcol
XRC15  RBL15  PREB RLAT Q15  VDD VSS hoycs_rdcol

* ------------------------------------------------------------------------------
* Replica column
* ------------------------------------------------------------------------------
XREP   RD ROPEN RACT TRIM_EN SHR IWEN DWEN VREF PASS VDD VSS hoycs_replica

* ------------------------------------------------------------------------------
* Control wire loads
* ------------------------------------------------------------------------------
* Estimated wire load: about 1 fF a column of Metal3 across the 17 write
* columns, or the 16 read columns, for each global net. IWEN runs only from
* the generator to the replica's comparator.
CSHR   SHR    VSS 17f
CDWEN  DWEN   VSS 17f
CDOPEN DOPEN  VSS 16f
CWPREB WPREB  VSS 16f
CIWEN  IWEN   VSS 3f
CPREB  PREB   VSS 15f
CRLAT  RLAT   VSS 15f

.ends hoycs
