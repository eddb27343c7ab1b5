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
VVDDS  VDDS  0     pwl(0 0 0.5n {vdd})
VVDDD  VDDD  0     pwl(0 0 0.5n {vdd})
VVDDP  VDDP  0     pwl(0 0 0.5n {vdd})
VVDDB  VDDB  0     pwl(0 0 0.5n {vdd})
VVDDC  VDDC  0     pwl(0 0 0.5n {vdd})
VCSEN  CSEN_src 0  pwl(0 0 0.5n {vdd})
VWPREB WPREB_src 0 pwl(0 0 0.5n {vdd})
RCSEN  CSEN_src CSEN 500
RWPREB WPREB_src WPREB 500
CCSEN  CSEN  0     20f

* ------------------------------------------------------------------------------
* Control edges
* ------------------------------------------------------------------------------
* The control block is not drawn, so its outputs come from sources with its
* edges at tt after CLK crosses VDD/2 (WACT 0.33 ns, DOPEN falling 0.36 ns).
* The gap follows SHR in both the column and the generator, so it does not
* depend on these edges. WACT stays high to 3.6 ns after CLK, past DWEN at ss,
* and DOPEN reopens the data latch at 4.2 ns, after DWEN has fallen. CLK
* itself is the time reference of the measurement. Writes are at the second
* and fourth CLK edges, 1 and then 0.
.param wact=0.33n wactend=3.6n dopen=0.36n dopenend=4.2n rise=50p
VCLK   CLK   0     pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd}
+ 8.55n 0 11n 0 11.05n {vdd} 13.5n {vdd} 13.55n 0 16n 0 16.05n {vdd} 18.5n {vdd} 18.55n 0)
VWACT  WACT_src 0  pwl(0 0 {6n+wact} 0 {6n+wact+rise} {vdd} {6n+wactend} {vdd} {6n+wactend+rise} 0
+ {16n+wact} 0 {16n+wact+rise} {vdd} {16n+wactend} {vdd} {16n+wactend+rise} 0)
VDOPEN DOPEN_src 0 pwl(0 0 0.5n {vdd} {6n+dopen} {vdd} {6n+dopen+rise} 0 {6n+dopenend} 0 {6n+dopenend+rise} {vdd}
+ {16n+dopen} {vdd} {16n+dopen+rise} 0 {16n+dopenend} 0 {16n+dopenend+rise} {vdd})
VD0    D0_src   0  pwl(0 0 1.5n 0 1.55n {vdd} 11.5n {vdd} 11.55n 0)
RWACT  WACT_src WACT  500
RDOPEN DOPEN_src DOPEN 500
RD0    D0_src   D0    500
CWACT  WACT  0  20f
CD0    D0    0  20f

* ------------------------------------------------------------------------------
* Core and its loads
* ------------------------------------------------------------------------------
* Each write bitline carries its column of 16 cells as 27 fF of wire and 3 fF
* of access junctions, with 2.5 fF between the pair. SHR, IWEN and DWEN also
* load the replica and the control block, and WDONEB the control block's gates.
XCORE  WACT TRIM0 TRIM1 TRIM2 SHR IWEN DWEN WDONEB
+ D0 DOPEN CSEN WPREB WBL0 WBLB0 SWG0 VDDS VDDD VDDP VDDB VDDC 0 hoycs_core
CWBL0   WBL0   0      30f
CWBLB0  WBLB0  0      30f
CPAIR0  WBL0   WBLB0  2.5f
CLREPS  SHR    0      3f
CLREPI  IWEN   0      3f
CLREPD  DWEN   0      5f
CLWDONE WDONEB  0      5f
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
