HOYCS window testbench: residual and gap at window end
* ------------------------------------------------------------------------------
* window.sp
* Residual and gap of column 0 at the trimmed and untrimmed code
* ------------------------------------------------------------------------------

.param code=4
.include core_fixture.inc
.include column_loads_estimated.inc
.include stimulus/window.inc
.save v(clk) v(pass) v(vdd) v(swg0) v(wbl0) v(wblb0) v(dwen)
+ v(xrep.rswg) v(xrep.rwbl) v(xrep.rwblb) v(xrep.xsa.setpass) v(xrep.xsa.setfail)

* ------------------------------------------------------------------------------
* Search and measurement
* ------------------------------------------------------------------------------
* Column 0 flips from 1 to 0 beside the replica's write of 0. The trimmed
* code is run after the search, and so is the untrimmed code 4 unless the
* search has run it already.
.control
set wr_singlescale
set wr_vecnames
set search_save = ( v(clk) v(swg0) v(wbl0) v(wblb0) v(dwen) v(xrep.rswg) v(xrep.rwbl) v(xrep.rwblb) v(xrep.xsa.setpass) v(xrep.xsa.setfail) )
.endc
.include search.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let use = trim_code
if trim_code gt 7
  let use = 7
end
alterparam code=$&use
reset
tran 20p 25.6n
wrdata window_trimmed.txt $search_save
* Code 4 is run once only, by the search or as the trimmed code.
if trim_code eq 4
  shell cp window_trimmed.txt window_untrimmed.txt
else
  if trim_code gt 4
    shell cp search_code4.txt window_untrimmed.txt
  else
    alterparam code=4
    reset
    tran 20p 25.6n
    wrdata window_untrimmed.txt $search_save
  end
end
.endc
.end
