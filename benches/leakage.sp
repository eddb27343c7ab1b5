HOYCS leakage testbench: hold leakage of one column
* ------------------------------------------------------------------------------
* leakage.sp
* Hold leakage per bit, cells opposite their held bitlines
* ------------------------------------------------------------------------------
* Every cell starts holding 1 while its bitlines hold 0 on WBL and 1 on WBLB,
* the case with the full supply across both write access devices.

.include $ROOT/spice/hoycs_column.spice

* ------------------------------------------------------------------------------
* Supplies and held nets
* ------------------------------------------------------------------------------
VVDDA  VDDA  0     {vdd}
VWBL   WBL_src  0  0
VWBLB  WBLB_src 0  {vdd}
VRBL   RBL_src  0  {vdd}
RWBL   WBL_src  WBL  100
RWBLB  WBLB_src WBLB 100
RRBL   RBL_src  RBL  100

XCOL   WBL WBLB RBL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDDA 0 hoycs_column

.ic v(xcol.xcell0.q)={vdd}  v(xcol.xcell1.q)={vdd}  v(xcol.xcell2.q)={vdd}  v(xcol.xcell3.q)={vdd}
.ic v(xcol.xcell4.q)={vdd}  v(xcol.xcell5.q)={vdd}  v(xcol.xcell6.q)={vdd}  v(xcol.xcell7.q)={vdd}
.ic v(xcol.xcell8.q)={vdd}  v(xcol.xcell9.q)={vdd}  v(xcol.xcell10.q)={vdd} v(xcol.xcell11.q)={vdd}
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell14.q)={vdd} v(xcol.xcell15.q)={vdd}
.ic v(xcol.xcell0.qb)=0  v(xcol.xcell1.qb)=0  v(xcol.xcell2.qb)=0  v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.qb)=0  v(xcol.xcell5.qb)=0  v(xcol.xcell6.qb)=0  v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.qb)=0  v(xcol.xcell9.qb)=0  v(xcol.xcell10.qb)=0 v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.qb)=0 v(xcol.xcell13.qb)=0 v(xcol.xcell14.qb)=0 v(xcol.xcell15.qb)=0

.save v(xcol.xcell0.q) v(xcol.xcell15.q) i(vvdda) i(vwblb) i(vrbl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 4n
wrdata leakage.txt v(xcol.xcell0.q) v(xcol.xcell15.q) i(vvdda) i(vwblb) i(vrbl)
.endc
.end
