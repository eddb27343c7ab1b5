* ------------------------------------------------------------------------------
* hoycs_replica.spice
* Replica column for the window trim
* ------------------------------------------------------------------------------

.subckt hoycs_replica RD RWEN IWEN DWEN HOLD HOLDB VREF PASS VDD VSS

* ------------------------------------------------------------------------------
* Write column, always in sharing mode
* ------------------------------------------------------------------------------
XWR    RD RWEN VDD IWEN DWENR HOLD HOLDB RWBL RWBLB RSWG VDD VSS hoycs_wrcol

* ------------------------------------------------------------------------------
* Replica cells, wordlines off
* ------------------------------------------------------------------------------
XCOL   RWBL RWBLB VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VSS hoycs_column

* ------------------------------------------------------------------------------
* Comparator and its matching load
* ------------------------------------------------------------------------------
* The comparator is enabled by RWEN, the latched trim write, because TRIM_EN
* itself may change 0.5 ns after CLK rising, long before the decision. A copy
* clocked the same way gives RWBLB the same comparator load, and its outputs
* are left open.
XSA    RWBL VREF RSWG IWEN RWEN DWEN PASS DWENR VDD VSS hoycs_sa
XSAX   RWBLB VREF RSWG IWEN RWEN DWEN PASSX DWENX VDD VSS hoycs_sa

.ends hoycs_replica
