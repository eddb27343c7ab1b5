HOYCS keeper testbench: held bitlines of column 0 over a long idle
* ------------------------------------------------------------------------------
* keeper.sp
* Held bitline levels over an idle, then one flip
* ------------------------------------------------------------------------------

.param code=4
.include core_fixture.inc
.include column_loads_estimated.inc
.include stimulus/keeper.inc
.save v(clk) v(wbl0) v(wblb0)
+ v(xcol0.xcell0.q)  v(xcol0.xcell1.q)  v(xcol0.xcell2.q)  v(xcol0.xcell3.q)
+ v(xcol0.xcell4.q)  v(xcol0.xcell5.q)  v(xcol0.xcell6.q)  v(xcol0.xcell7.q)
+ v(xcol0.xcell8.q)  v(xcol0.xcell9.q)  v(xcol0.xcell10.q) v(xcol0.xcell11.q)
+ v(xcol0.xcell12.q) v(xcol0.xcell13.q) v(xcol0.xcell14.q) v(xcol0.xcell15.q)

* ------------------------------------------------------------------------------
* Cells against the held bitlines
* ------------------------------------------------------------------------------
* The write of 1 at CLK edge 2 leaves WBL0 high, and every cell holds 0, so
* each leaks through both of its access devices against the keeper.
.ic v(xcol0.xcell0.q)=0  v(xcol0.xcell1.q)=0  v(xcol0.xcell2.q)=0  v(xcol0.xcell3.q)=0
.ic v(xcol0.xcell4.q)=0  v(xcol0.xcell5.q)=0  v(xcol0.xcell6.q)=0  v(xcol0.xcell7.q)=0
.ic v(xcol0.xcell8.q)=0  v(xcol0.xcell9.q)=0  v(xcol0.xcell10.q)=0 v(xcol0.xcell11.q)=0
.ic v(xcol0.xcell12.q)=0 v(xcol0.xcell13.q)=0 v(xcol0.xcell14.q)=0 v(xcol0.xcell15.q)=0
.ic v(xcol0.xcell0.qb)={vdd}  v(xcol0.xcell1.qb)={vdd}  v(xcol0.xcell2.qb)={vdd}  v(xcol0.xcell3.qb)={vdd}
.ic v(xcol0.xcell4.qb)={vdd}  v(xcol0.xcell5.qb)={vdd}  v(xcol0.xcell6.qb)={vdd}  v(xcol0.xcell7.qb)={vdd}
.ic v(xcol0.xcell8.qb)={vdd}  v(xcol0.xcell9.qb)={vdd}  v(xcol0.xcell10.qb)={vdd} v(xcol0.xcell11.qb)={vdd}
.ic v(xcol0.xcell12.qb)={vdd} v(xcol0.xcell13.qb)={vdd} v(xcol0.xcell14.qb)={vdd} v(xcol0.xcell15.qb)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* CLK stops low for 5 us after edge 3 and restarts with edge 4, and column 0
* flips to 0 at edge 5. With WE low a running clock would not touch the
* bitlines in sharing mode, so it is stopped to keep the idle steps coarse.
* The stimulus caps the step at 50 ps over the clocked stretches, and the
* 10 ns step applies only through the idle. D0 falls 0.8 ns after edge 4
* with the data latch open, and the held levels are taken up to edge 5, so
* they include what that change does to the bitlines.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 5030n
wrdata keeper.txt v(clk) v(wbl0) v(wblb0) v(xcol0.xcell0.q) v(xcol0.xcell1.q) v(xcol0.xcell2.q) v(xcol0.xcell3.q) v(xcol0.xcell4.q) v(xcol0.xcell5.q) v(xcol0.xcell6.q) v(xcol0.xcell7.q) v(xcol0.xcell8.q) v(xcol0.xcell9.q) v(xcol0.xcell10.q) v(xcol0.xcell11.q) v(xcol0.xcell12.q) v(xcol0.xcell13.q) v(xcol0.xcell14.q) v(xcol0.xcell15.q)
.endc
.end
