HOYCS trim write testbench: PASS clearing and CSEN independence
* ------------------------------------------------------------------------------
* trimwrite.sp
* Replica decisions with CSEN high and low, and an unclocked write
* ------------------------------------------------------------------------------

* Code 7 passes at every corner, so PASS is high before the unclocked write.
.param code=7
.include core_fixture.inc
.include column_loads_estimated.inc
.include stimulus/trimwrite.inc
.save v(clk) v(pass) v(xrep.rswg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 56.5n
wrdata trimwrite.txt v(clk) v(pass) v(xrep.rswg)
.endc
.end
