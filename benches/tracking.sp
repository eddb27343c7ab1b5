HOYCS tracking testbench: sharing window against the switch time constant
* ------------------------------------------------------------------------------
* tracking.sp
* Sharing window against the switch time constant
* ------------------------------------------------------------------------------

.param code=0
.include core_fixture.inc
.include column_loads_estimated.inc
.include stimulus/tracking.inc
.save v(clk) v(iwen) v(dwen) v(swg0) v(tbl) v(tblb)

* ------------------------------------------------------------------------------
* Switch copy for the time constant
* ------------------------------------------------------------------------------
* The devices repeat the column's sharing switch, each node carries one
* bitline's 37 fF, and the gates turn on at 1 ns from 500 ohm and 20 fF.
* The copy has its own supply, because the fixture's supplies ramp from 0 V
* and would forward-bias the PMOS drain while TBL starts at VDD.
VTAU   tvdd     0     {vdd}
VTON   ton_src  0     pwl(0 0 1n 0 1.05n {vdd})
VTONB  tonb_src 0     pwl(0 {vdd} 1n {vdd} 1.05n 0)
RTON   ton_src  ton   500
RTONB  tonb_src tonb  500
CTON   ton      0     20f
CTONB  tonb     0     20f
XMNT   tbl      ton   tblb  0     sg13_lv_nmos w=1.20u l=0.13u ad=0.408p  as=0.408p  pd=3.08u ps=3.08u
XMPT   tbl      tonb  tblb  tvdd  sg13_lv_pmos w=1.20u l=0.13u ad=0.408p  as=0.408p  pd=3.08u ps=3.08u
CTBL   tbl      0     37f
CTBLB  tblb     0     37f
.ic v(tbl)={vdd} v(tblb)=0

* ------------------------------------------------------------------------------
* Codes at three temperatures
* ------------------------------------------------------------------------------
* Column 0 flips from 1 to 0 at the fourth CLK edge, 16 ns. Every run holds
* its own copy of the switch, so each window is divided by the time constant
* of the same run. Five of the eight codes are run, both ends of the range
* among them, to keep the testbench near 5 CPU-minutes a corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach celsius 0 27 85
  foreach trial 0 2 4 6 7
    alterparam code=$trial
    reset
    * Set the temperature after reset, because reset reloads the deck's own
    * temperature and drops an option set before it.
    option temp=$celsius
    tran 20p 24n
    wrdata tracking_{$celsius}c_code{$trial}.txt v(clk) v(iwen) v(dwen) v(swg0) v(tbl) v(tblb)
  end
end
.endc
.end
