* ------------------------------------------------------------------------------
* hoycs_replica.spice
* Replica column for the window trim
* ------------------------------------------------------------------------------

.subckt hoycs_replica RD ROPEN RACT TRIM_EN SHR IWEN DWEN VREF PASS VDD VSS

* ------------------------------------------------------------------------------
* Write column, always in sharing mode
* ------------------------------------------------------------------------------
* CSEN is tied high and the precharge off, so a trim write shares from full
* swing whatever the macro's CSEN pin is, and the replica, whose RD does not
* change outside trim, draws no bitline charge on ordinary writes in either
* mode.
XWR    RD ROPEN VDD VDD SHR DWENR RWBL RWBLB RSWG VDD VDD VSS hoycs_wrcol

* ------------------------------------------------------------------------------
* Replica cells, wordlines off
* ------------------------------------------------------------------------------
* The comparator loads each bitline with 4.9 fF (charge of a 0 to VDD ramp at
* tt, comparator armed and precharged), so each of the two wire loads of a
* bitline is 2.45 fF short of a real column's and both share alike.
XCOL   RWBL RWBLB VDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VSS hoycs_column cwire=11.05f

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* Armed and cleared by RACT, the latched trim write, because TRIM_EN itself
* may change at CLK falling, before the decision at the slow corner. TRIM_EN
* keeps only the threshold divider running through the trim procedure.
XSA    RWBL RWBLB VREF RSWG IWEN RACT TRIM_EN DWEN PASS DWENR VDD VSS hoycs_sa

.ends hoycs_replica
