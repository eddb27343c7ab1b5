* ------------------------------------------------------------------------------
* hoycs_array.spice
* 16 by 16 cell array with wordline wire loads
* ------------------------------------------------------------------------------

.subckt hoycs_array
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------
XCOL0   WBL0 WBLB0 RBL0
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL1   WBL1 WBLB1 RBL1
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL2   WBL2 WBLB2 RBL2
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL3   WBL3 WBLB3 RBL3
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL4   WBL4 WBLB4 RBL4
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL5   WBL5 WBLB5 RBL5
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL6   WBL6 WBLB6 RBL6
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL7   WBL7 WBLB7 RBL7
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL8   WBL8 WBLB8 RBL8
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL9   WBL9 WBLB9 RBL9
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL10  WBL10 WBLB10 RBL10
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL11  WBL11 WBLB11 RBL11
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL12  WBL12 WBLB12 RBL12
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL13  WBL13 WBLB13 RBL13
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL14  WBL14 WBLB14 RBL14
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column
XCOL15  WBL15 WBLB15 RBL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS hoycs_column

* ------------------------------------------------------------------------------
* Wordline wire loads
* ------------------------------------------------------------------------------
* Estimated wire load: about 80 um of Metal3 across 16 cells, 12 fF each on
* the write wordlines and 10 fF on the read wordlines, split at both ends.
CWWLA0   WWL0   VSS 6f
CWWLB0   WWL0   VSS 6f
CWWLA1   WWL1   VSS 6f
CWWLB1   WWL1   VSS 6f
CWWLA2   WWL2   VSS 6f
CWWLB2   WWL2   VSS 6f
CWWLA3   WWL3   VSS 6f
CWWLB3   WWL3   VSS 6f
CWWLA4   WWL4   VSS 6f
CWWLB4   WWL4   VSS 6f
CWWLA5   WWL5   VSS 6f
CWWLB5   WWL5   VSS 6f
CWWLA6   WWL6   VSS 6f
CWWLB6   WWL6   VSS 6f
CWWLA7   WWL7   VSS 6f
CWWLB7   WWL7   VSS 6f
CWWLA8   WWL8   VSS 6f
CWWLB8   WWL8   VSS 6f
CWWLA9   WWL9   VSS 6f
CWWLB9   WWL9   VSS 6f
CWWLA10  WWL10  VSS 6f
CWWLB10  WWL10  VSS 6f
CWWLA11  WWL11  VSS 6f
CWWLB11  WWL11  VSS 6f
CWWLA12  WWL12  VSS 6f
CWWLB12  WWL12  VSS 6f
CWWLA13  WWL13  VSS 6f
CWWLB13  WWL13  VSS 6f
CWWLA14  WWL14  VSS 6f
CWWLB14  WWL14  VSS 6f
CWWLA15  WWL15  VSS 6f
CWWLB15  WWL15  VSS 6f
CRWLA0   RWL0   VSS 5f
CRWLB0   RWL0   VSS 5f
CRWLA1   RWL1   VSS 5f
CRWLB1   RWL1   VSS 5f
CRWLA2   RWL2   VSS 5f
CRWLB2   RWL2   VSS 5f
CRWLA3   RWL3   VSS 5f
CRWLB3   RWL3   VSS 5f
CRWLA4   RWL4   VSS 5f
CRWLB4   RWL4   VSS 5f
CRWLA5   RWL5   VSS 5f
CRWLB5   RWL5   VSS 5f
CRWLA6   RWL6   VSS 5f
CRWLB6   RWL6   VSS 5f
CRWLA7   RWL7   VSS 5f
CRWLB7   RWL7   VSS 5f
CRWLA8   RWL8   VSS 5f
CRWLB8   RWL8   VSS 5f
CRWLA9   RWL9   VSS 5f
CRWLB9   RWL9   VSS 5f
CRWLA10  RWL10  VSS 5f
CRWLB10  RWL10  VSS 5f
CRWLA11  RWL11  VSS 5f
CRWLB11  RWL11  VSS 5f
CRWLA12  RWL12  VSS 5f
CRWLB12  RWL12  VSS 5f
CRWLA13  RWL13  VSS 5f
CRWLB13  RWL13  VSS 5f
CRWLA14  RWL14  VSS 5f
CRWLB14  RWL14  VSS 5f
CRWLA15  RWL15  VSS 5f
CRWLB15  RWL15  VSS 5f

.ends hoycs_array
