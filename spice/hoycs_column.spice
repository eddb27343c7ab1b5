* ----------------------------------------------------------------------------
* hoycs_column.spice
* One array column: 16 cells and estimated wire loads
* ----------------------------------------------------------------------------

.subckt hoycs_column WBL WBLB RBL
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS
+ params: cwire=13.5f

* ------------------------------------------------------------------------
* Cells, row 0 at the periphery end
* ------------------------------------------------------------------------
XCELL0   WBL WBLB WWL0   RBL RWL0   VDD VSS hoycs_bitcell
XCELL1   WBL WBLB WWL1   RBL RWL1   VDD VSS hoycs_bitcell
XCELL2   WBL WBLB WWL2   RBL RWL2   VDD VSS hoycs_bitcell
XCELL3   WBL WBLB WWL3   RBL RWL3   VDD VSS hoycs_bitcell
XCELL4   WBL WBLB WWL4   RBL RWL4   VDD VSS hoycs_bitcell
XCELL5   WBL WBLB WWL5   RBL RWL5   VDD VSS hoycs_bitcell
XCELL6   WBL WBLB WWL6   RBL RWL6   VDD VSS hoycs_bitcell
XCELL7   WBL WBLB WWL7   RBL RWL7   VDD VSS hoycs_bitcell
XCELL8   WBL WBLB WWL8   RBL RWL8   VDD VSS hoycs_bitcell
XCELL9   WBL WBLB WWL9   RBL RWL9   VDD VSS hoycs_bitcell
XCELL10  WBL WBLB WWL10  RBL RWL10  VDD VSS hoycs_bitcell
XCELL11  WBL WBLB WWL11  RBL RWL11  VDD VSS hoycs_bitcell
XCELL12  WBL WBLB WWL12  RBL RWL12  VDD VSS hoycs_bitcell
XCELL13  WBL WBLB WWL13  RBL RWL13  VDD VSS hoycs_bitcell
XCELL14  WBL WBLB WWL14  RBL RWL14  VDD VSS hoycs_bitcell
XCELL15  WBL WBLB WWL15  RBL RWL15  VDD VSS hoycs_bitcell

* ------------------------------------------------------------------------
* Estimated wire loads, half at each end of the column
* ------------------------------------------------------------------------
* The cells add about 3 fF of junction to each write bitline, so the wire
* share is 27 fF. WBL and WBLB couple weakly because supply and RBL tracks run
* between them. RBL carries its 20 fF of wire on top of about 11 fF of
* read-stack drains.
CWBLNEAR   WBL   VSS   {cwire}  ; WBL to ground, estimated wire load
CWBLFAR    WBL   VSS   {cwire}  ; WBL to ground, estimated wire load
CWBLBNEAR  WBLB  VSS   {cwire}  ; WBLB to ground, estimated wire load
CWBLBFAR   WBLB  VSS   {cwire}  ; WBLB to ground, estimated wire load
CPAIRNEAR  WBL   WBLB  1.25f  ; WBL to WBLB, estimated wire load
CPAIRFAR   WBL   WBLB  1.25f  ; WBL to WBLB, estimated wire load
CRBLNEAR   RBL   VSS   10f    ; RBL to ground, estimated wire load
CRBLFAR    RBL   VSS   10f    ; RBL to ground, estimated wire load

.ends hoycs_column
