* ------------------------------------------------------------------------------
* hoycs_core.spice
* Window generator and column 0 write path
* ------------------------------------------------------------------------------

* The generator's net drivers and column 0's bitline devices keep their own
* supplies, so the energy testbench can split them. The macro ties all to VDD.
.subckt hoycs_core WACT TRIM0 TRIM1 TRIM2 SHR IWEN DWEN WDONEB
+ D0 DOPEN CSEN WPREB WBL0 WBLB0 SWG0 VDDS VDDD VDDP VDDB VDDC VSS

XPGEN  WACT TRIM0 TRIM1 TRIM2 SHR IWEN DWEN WDONEB VDDS VDDD VDDP VSS hoycs_pgen
XWC0   D0 DOPEN CSEN WPREB SHR DWEN WBL0 WBLB0 SWG0 VDDB VDDC VSS hoycs_wrcol

.ends hoycs_core
