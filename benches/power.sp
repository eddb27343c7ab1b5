HOYCS power testbench: random writes and reads at 200 MHz
* ------------------------------------------------------------------------------
* power.sp
* Macro average power, one random write and read a cycle
* ------------------------------------------------------------------------------

.param code=4
.include $ROOT/spice/hoycs_column.spice
.include $ROOT/spice/hoycs_array.spice
.include $ROOT/spice/hoycs_core.spice
.include $ROOT/spice/hoycs_replica.spice
.include $ROOT/spice/hoycs.spice
.include stimulus/power.inc

* ------------------------------------------------------------------------------
* Supply, static pins and loads
* ------------------------------------------------------------------------------
* The supply ramps up over 0.5 ns, from the trivial operating point at 0 V.
VVDD   VDD   0     pwl(0 0 0.5n {vdd})
.include trim_pins.inc
* output pin loads
CQ0  Q0  0 10f
CQ1  Q1  0 10f
CQ2  Q2  0 10f
CQ3  Q3  0 10f
CQ4  Q4  0 10f
CQ5  Q5  0 10f
CQ6  Q6  0 10f
CQ7  Q7  0 10f
CQ8  Q8  0 10f
CQ9  Q9  0 10f
CQ10 Q10 0 10f
CQ11 Q11 0 10f
CQ12 Q12 0 10f
CQ13 Q13 0 10f
CQ14 Q14 0 10f
CQ15 Q15 0 10f
CPASS PASS 0 5f

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
XHOYCS CLK WE WA0 WA1 WA2 WA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RA0 RA1 RA2 RA3
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CSEN TRIM0 TRIM1 TRIM2 TRIM_EN RD VREF PASS VDD 0 hoycs

.save v(clk) v(pass) v(vdd) i(vvdd)

* The leg bias starts at its settled value, 5/9 VDD, as after power-up.
.ic v(xhoycs.xcore.xpgen.vbn)={5*vdd/9}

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
tran 50p 62n
wrdata power.txt v(clk) i(vvdd)
.endc
.end
