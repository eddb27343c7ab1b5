HOYCS power-up testbench: bias settling and first kept write
* ------------------------------------------------------------------------------
* powerup.sp
* Leg bias settling and first kept write after power-up
* ------------------------------------------------------------------------------

.param code=4
.param ramp=1u
.param start=10m
.param period=5n
.param edges=12
.csparam stop={start + edges*period}

* ------------------------------------------------------------------------------
* Core fixture, copied
* ------------------------------------------------------------------------------
* The fixture cannot be included, because its initial condition on VBN is
* exactly what this testbench must leave out. Its lines from the column,
* core and replica includes down to RRBL0, with trim_pins.inc written out,
* are copied here with two changes: the supplies and trim pins ramp over
* {ramp} instead of 0.5 ns, and the bias start (.ic on VBN) is left out.
.include $ROOT/spice/hoycs_column.spice
.include $ROOT/spice/hoycs_core.spice
.include $ROOT/spice/hoycs_replica.spice

* A 1 us ramp is at the fast end of an on-chip regulator's soft start. It is
* the pessimistic case, since a slower ramp leaves the bias more time to
* follow the supply before the ramp ends.
VVDD   VDD   0     pwl(0 0 {ramp} {vdd})
VVDDB  VDDB  0     pwl(0 0 {ramp} {vdd})
VVDDC  VDDC  0     pwl(0 0 {ramp} {vdd})
VVDDS  VDDS  0     pwl(0 0 {ramp} {vdd})
VVDDD  VDDD  0     pwl(0 0 {ramp} {vdd})
VVDDP  VDDP  0     pwl(0 0 {ramp} {vdd})
VVDDL  VDDL  0     pwl(0 0 {ramp} {vdd})
VVDDW  VDDW  0     pwl(0 0 {ramp} {vdd})
VVDDR  VDDR  0     pwl(0 0 {ramp} {vdd})

VTRIM0 TRIM0_src 0 pwl(0 0 {ramp} {vdd*(code - 2*floor(code/2))})
VTRIM1 TRIM1_src 0 pwl(0 0 {ramp} {vdd*(floor(code/2) - 2*floor(code/4))})
VTRIM2 TRIM2_src 0 pwl(0 0 {ramp} {vdd*floor(code/4)})
VVREF  VREF_src  0 pwl(0 0 {ramp} {vdd/2 + 0.06})
RTRIM0 TRIM0_src TRIM0 500
RTRIM1 TRIM1_src TRIM1 500
RTRIM2 TRIM2_src TRIM2 500
RVREF  VREF_src  VREF  1k
CTRIM0 TRIM0 0 20f
CTRIM1 TRIM1 0 20f
CTRIM2 TRIM2 0 20f
CVREF  VREF  0 20f

XCTRL  CLK WE TRIM_EN CSEN WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 DWEN WDONEB
+ WACT DOPEN ROPEN WPREB RACT WAL0 WAL1 WAL2 WAL3 WWLEN RAL0 RAL1 RAL2 RAL3 REN PREB RLAT
+ VDD VDDL VDDW 0 hoycs_ctrl
XCORE  WACT TRIM0 TRIM1 TRIM2 SHR IWEN DWEN WDONEB
+ D0 DOPEN CSEN WPREB WBL0 WBLB0 SWG0 VDDS VDDD VDDP VDDB VDDC 0 hoycs_core
XCOL0  WBL0 WBLB0 RBL0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD 0 hoycs_column
XREP   RD ROPEN RACT TRIM_EN SHR IWEN DWEN VREF PASS VDDR 0 hoycs_replica

CLWWLEN WWLEN 0 35f
CLWAL0  WAL0  0 5f
CLWAL1  WAL1  0 5f
CLWAL2  WAL2  0 5f
CLWAL3  WAL3  0 5f
CLREN   REN   0 35f
CLPREB  PREB  0 40f
CLRLAT  RLAT  0 40f
CLRAL0  RAL0  0 5f
CLRAL1  RAL1  0 5f
CLRAL2  RAL2  0 5f
CLRAL3  RAL3  0 5f
RRBL0   RBL0  VDD 10k

.include column_loads_estimated.inc

* ------------------------------------------------------------------------------
* Leg current probe
* ------------------------------------------------------------------------------
* A copy of one starving leg follows VBN through a unity buffer, so that the
* divider is not loaded. The window is inversely proportional to the leg
* current, so the probe's current gives the window's distance from its
* settled value directly.
EPROBE  probe_gate  0 xcore.xpgen.vbn 0 1
VPROBE  probe_drain 0 {vdd/2}
XPROBE  probe_drain probe_gate 0 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Every pin sits at 0 until {start}. The bias must settle within the first
* half of that wait, or the testbench gives no figure. From then the clock
* runs at 200 MHz and column 0 is written on every cycle with data 1, 0, 1 and
* so on. Data changes at CLK falling, well clear of its hold time, so that a
* late data latch does not pass for a lost write. The pattern testbench
* covers the hold time.
VCLK   CLK_src 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 {period} 0) r=0 td={start}
RCLK   CLK_src CLK 500
CCLK   CLK 0 20f
VWE    WE_src 0 pwl(0 0 0.05n {vdd}) td={start}
RWE    WE_src WE 500
CWE    WE 0 20f
VD0    D0_src 0 pwl(0 0 0.05n {vdd} 3.5n {vdd} 3.55n 0 8.5n 0 8.55n {vdd} 13.5n {vdd}) r=3.5n td={start}
RD0    D0_src D0 500
CD0    D0 0 20f
VCSEN  CSEN_src 0 pwl(0 0 {ramp} {vdd})
RCSEN  CSEN_src CSEN 500
CCSEN  CSEN 0 20f

* pins held low
VTEN   TRIM_EN_src 0 0
RTEN   TRIM_EN_src TRIM_EN 500
CTEN   TRIM_EN 0 20f
VRD    RD_src 0 0
RRD    RD_src RD 500
CRD    RD 0 20f
VWA0   WA0_src 0 0
RWA0   WA0_src WA0 500
CWA0   WA0 0 20f
VWA1   WA1_src 0 0
RWA1   WA1_src WA1 500
CWA1   WA1 0 20f
VWA2   WA2_src 0 0
RWA2   WA2_src WA2 500
CWA2   WA2 0 20f
VWA3   WA3_src 0 0
RWA3   WA3_src WA3 500
CWA3   WA3 0 20f
VRA0   RA0_src 0 0
RRA0   RA0_src RA0 500
CRA0   RA0 0 20f
VRA1   RA1_src 0 0
RRA1   RA1_src RA1 500
CRA1   RA1 0 20f
VRA2   RA2_src 0 0
RRA2   RA2_src RA2 500
CRA2   RA2 0 20f
VRA3   RA3_src 0 0
RRA3   RA3_src RA3 500
CRA3   RA3 0 20f

.save v(vdd) v(clk) v(d0) v(wbl0) v(wblb0) v(xcore.xpgen.vbn) i(vprobe)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The wait after the ramp is taken in steps of up to 1 us. The corners of
* VSTEPS hold the step to 50 ns while the supply ramps and to 100 ns for 5 us
* after, and reltol is tightened, because a longer step or the default reltol
* stopped the ss and sf runs with a too small time step (sf at 3.1 us with a
* 2 us hold).
.options reltol=1e-4
VSTEPS steps 0 pwl(0    0 50n  0 100n 0 150n 0 200n 0 250n 0 300n 0 350n 0 400n 0 450n 0
+                  500n 0 550n 0 600n 0 650n 0 700n 0 750n 0 800n 0 850n 0 900n 0 950n 0
+                  1u   0 1.1u 0 1.2u 0 1.3u 0 1.4u 0 1.5u 0 1.6u 0 1.7u 0 1.8u 0 1.9u 0
+                  2u   0 2.1u 0 2.2u 0 2.3u 0 2.4u 0 2.5u 0 2.6u 0 2.7u 0 2.8u 0 2.9u 0
+                  3u 0 3.1u 0 3.2u 0 3.3u 0 3.4u 0 3.5u 0 3.6u 0 3.7u 0 3.8u 0 3.9u 0
+                  4u 0 4.1u 0 4.2u 0 4.3u 0 4.4u 0 4.5u 0 4.6u 0 4.7u 0 4.8u 0 4.9u 0
+                  5u 0 5.1u 0 5.2u 0 5.3u 0 5.4u 0 5.5u 0 5.6u 0 5.7u 0 5.8u 0 5.9u 0
+                  6u   0 7u   0 8u   0 10u  0 12u  0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u $&stop
wrdata powerup.txt v(vdd) v(clk) v(d0) v(wbl0) v(wblb0) v(xcore.xpgen.vbn) i(vprobe)
.endc
.end
