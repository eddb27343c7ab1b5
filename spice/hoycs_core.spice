* ------------------------------------------------------------------------------
* hoycs_core.spice
* Window generator and column 0 write path
* ------------------------------------------------------------------------------

* Column 0 and the generator keep their own supplies, so the energy testbench
* can split them. The macro ties both to VDD.
.subckt hoycs_core WACT CK TRIM0 TRIM1 TRIM2 IWEN DWEN HOLD HOLDB WDONE
+ D0 WEN CSEN WBL0 WBLB0 SWG0 VDDP VDDC VSS

XPGEN  WACT CK TRIM0 TRIM1 TRIM2 IWEN DWEN HOLD HOLDB WDONE VDDP VSS hoycs_pgen
XWC0   D0 WEN CSEN IWEN DWEN WBL0 WBLB0 SWG0 VDDC VSS hoycs_wrcol

.ends hoycs_core
