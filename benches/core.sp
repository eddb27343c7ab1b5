HOYCS core testbench: gap of one flip write at a fixed code
* ------------------------------------------------------------------------------
* core.sp
* Gap of column 0 on the drawn core at code 4
* ------------------------------------------------------------------------------

.param code=4
.include core_fixture.inc
.include column_loads_estimated.inc
.include stimulus/window.inc
.save v(clk) v(swg0) v(wbl0) v(wblb0) v(dwen)

* ------------------------------------------------------------------------------
* Flip write
* ------------------------------------------------------------------------------
* Column 0 flips from 1 to 0 after CLK rising edge 4. The code is fixed, so
* the row judges the drawn core alone and not the search.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 21n
wrdata core_write.txt v(clk) v(swg0) v(wbl0) v(wblb0) v(dwen)
.endc
.end
