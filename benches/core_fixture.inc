* ------------------------------------------------------------------------------
* core_fixture.inc
* Core, replica and column 0 with their control and loads
* ------------------------------------------------------------------------------

.include $ROOT/spice/hoycs_column.spice
.include $ROOT/spice/hoycs_core.spice
.include $ROOT/spice/hoycs_replica.spice

* ------------------------------------------------------------------------------
* Supplies and static pins
* ------------------------------------------------------------------------------
* The supplies ramp up over the first 0.5 ns. The operating point is then the
* trivial one at 0 V, which ngspice always finds, and every latch settles
* during the ramp before the first clock edge.
* Each share of the write energy has its own supply: column 0's bitline
* devices (VDDB) and logic (VDDC), the generator's SHR and DWEN drivers (VDDS,
* VDDD) and its own nodes (VDDP), the control block's DOPEN and WPREB drivers
* (VDDL, VDDW) and the replica (VDDR).
VVDD   VDD   0     pwl(0 0 0.5n {vdd})
VVDDB  VDDB  0     pwl(0 0 0.5n {vdd})
VVDDC  VDDC  0     pwl(0 0 0.5n {vdd})
VVDDS  VDDS  0     pwl(0 0 0.5n {vdd})
VVDDD  VDDD  0     pwl(0 0 0.5n {vdd})
VVDDP  VDDP  0     pwl(0 0 0.5n {vdd})
VVDDL  VDDL  0     pwl(0 0 0.5n {vdd})
VVDDW  VDDW  0     pwl(0 0 0.5n {vdd})
VVDDR  VDDR  0     pwl(0 0 0.5n {vdd})
.include trim_pins.inc

* ------------------------------------------------------------------------------
* Control, window generator and column 0
* ------------------------------------------------------------------------------
XCTRL  CLK WE TRIM_EN CSEN WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 DWEN WDONEB
+ WACT DOPEN ROPEN WPREB RACT WAL0 WAL1 WAL2 WAL3 WWLEN RAL0 RAL1 RAL2 RAL3 REN PREB RLAT
+ VDD VDDL VDDW 0 hoycs_ctrl
XCORE  WACT TRIM0 TRIM1 TRIM2 SHR IWEN DWEN WDONEB
+ D0 DOPEN CSEN WPREB WBL0 WBLB0 SWG0 VDDS VDDD VDDP VDDB VDDC 0 hoycs_core
* The cells of column 0 load its bitlines but are not written here, so their
* wordlines are held off and the write decoder is its input load alone.
XCOL0  WBL0 WBLB0 RBL0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD 0 hoycs_column
XREP   RD ROPEN RACT TRIM_EN SHR IWEN DWEN VREF PASS VDDR 0 hoycs_replica

* ------------------------------------------------------------------------------
* Decoder and read-side loads of the control block
* ------------------------------------------------------------------------------
* decoder pins (enable about 35 fF) and read column inputs, estimated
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
* RBL0 of the column holds no read here
RRBL0   RBL0  VDD 10k

* ------------------------------------------------------------------------------
* Bias start
* ------------------------------------------------------------------------------
* The leg bias divider carries only a subthreshold current, so from the 0 V
* start its decoupling would take tens of nanoseconds to charge. The testbench
* starts it at its settled value, 5/9 VDD, as after power-up.
.ic v(xcore.xpgen.vbn)={5*vdd/9}
