HOYCS core testbench: gap of one flip write at a fixed code
* ------------------------------------------------------------------------------
* core.sp
* Gap of column 0 on the drawn core alone at code 4
* ------------------------------------------------------------------------------

.param code=4
.include $ROOT/spice/hoycs_core.spice
.include column_loads_estimated.inc
.include trim_pins.inc
.save v(clk) v(swg0) v(wbl0) v(wblb0) v(dwen)

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VVDDP  VDDP  0     pwl(0 0 0.5n {vdd})
VVDDC  VDDC  0     pwl(0 0 0.5n {vdd})
VCSEN  CSEN_src 0  pwl(0 0 0.5n {vdd})
RCSEN  CSEN_src CSEN 500
CCSEN  CSEN  0     20f

* ------------------------------------------------------------------------------
* Control edges
* ------------------------------------------------------------------------------
* The control block is not drawn, so its outputs come from sources with its
* edges at tt after CLK crosses VDD/2 (CK 0.11 ns, WEN 0.29 ns, WACT 0.36 ns).
* The gap follows IWEN in both the column and the generator, so it does not
* depend on these edges. WACT and WEN stay high to 3.6 and 3.8 ns after CLK,
* past DWEN at ss. CLK itself is the time reference of the measurement.
* Writes are at the second and fourth CLK edges, 1 and then 0.
.param ck=0.11n wen=0.29n wact=0.36n wactend=3.6n wenend=3.8n rise=50p
VCLK   CLK   0     pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd}
+ 8.55n 0 11n 0 11.05n {vdd} 13.5n {vdd} 13.55n 0 16n 0 16.05n {vdd} 18.5n {vdd} 18.55n 0)
VCK    CK_src   0  pwl(0 0 {1n+ck} 0 {1n+ck+rise} {vdd} {3.5n+ck} {vdd} {3.5n+ck+rise} 0
+ {6n+ck} 0 {6n+ck+rise} {vdd} {8.5n+ck} {vdd} {8.5n+ck+rise} 0
+ {11n+ck} 0 {11n+ck+rise} {vdd} {13.5n+ck} {vdd} {13.5n+ck+rise} 0
+ {16n+ck} 0 {16n+ck+rise} {vdd} {18.5n+ck} {vdd} {18.5n+ck+rise} 0)
VWEN   WEN_src  0  pwl(0 0 {6n+wen} 0 {6n+wen+rise} {vdd} {6n+wenend} {vdd} {6n+wenend+rise} 0
+ {16n+wen} 0 {16n+wen+rise} {vdd} {16n+wenend} {vdd} {16n+wenend+rise} 0)
VWACT  WACT_src 0  pwl(0 0 {6n+wact} 0 {6n+wact+rise} {vdd} {6n+wactend} {vdd} {6n+wactend+rise} 0
+ {16n+wact} 0 {16n+wact+rise} {vdd} {16n+wactend} {vdd} {16n+wactend+rise} 0)
VD0    D0_src   0  pwl(0 0 1.5n 0 1.55n {vdd} 11.5n {vdd} 11.55n 0)
RCK    CK_src   CK    500
RWEN   WEN_src  WEN   500
RWACT  WACT_src WACT  500
RD0    D0_src   D0    500
CCK    CK    0  20f
CWACT  WACT  0  20f
CD0    D0    0  20f

* ------------------------------------------------------------------------------
* Core and its loads
* ------------------------------------------------------------------------------
* Each write bitline carries its column of 16 cells as 27 fF of wire and 3 fF
* of access junctions, with 2.5 fF between the pair. IWEN and DWEN also load
* the replica and the control block, and HOLD, HOLDB and WDONE the control
* block's latches and gates.
XCORE  WACT CK TRIM0 TRIM1 TRIM2 IWEN DWEN HOLD HOLDB WDONE
+ D0 WEN CSEN WBL0 WBLB0 SWG0 VDDP VDDC 0 hoycs_core
CWBL0   WBL0   0      30f
CWBLB0  WBLB0  0      30f
CPAIR0  WBL0   WBLB0  2.5f
CLREPI  IWEN   0      5f
CLREPD  DWEN   0      5f
CLHOLD  HOLD   0      15f
CLHOLDB HOLDB  0      15f
CLWDONE WDONE  0      5f
CLSWG0  SWG0   0      2f

* The leg bias starts at its settled value, 5/9 VDD, as after power-up.
.ic v(xcore.xpgen.vbn)={5*vdd/9}

* ------------------------------------------------------------------------------
* Flip write
* ------------------------------------------------------------------------------
* Column 0 flips from 1 to 0 after CLK rising edge 4. The code is fixed, so
* the row judges the drawn core and not the search.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 21n
wrdata core_write.txt v(clk) v(swg0) v(wbl0) v(wblb0) v(dwen)
.endc
.end
