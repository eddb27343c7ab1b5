HOYCS energy testbench: write energy of column 0 in both modes
* ------------------------------------------------------------------------------
* energy.sp
* Write energy of column 0, sharing against conventional mode
* ------------------------------------------------------------------------------

.param code=4
.include core_fixture.inc
.include column_loads_estimated.inc
.include stimulus/energy.inc
.save v(clk) v(pass) v(vdd) i(vvddb) i(vvddc) i(vvdds) i(vvddd) i(vvddp) i(vvddl) i(vvddw) i(vvddr)

.include search.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trimmed code, or the longest one after a failed search
let use = trim_code
if trim_code gt 7
  let use = 7
end
alterparam code=$&use
reset
tran 5p 127n
wrdata energy_trimmed.txt v(clk) i(vvddb) i(vvddc) i(vvdds) i(vvddd) i(vvddp) i(vvddl) i(vvddw) i(vvddr)

* untrimmed code, run once where it is the trimmed one too
if trim_code eq 4
  shell cp energy_trimmed.txt energy_untrimmed.txt
else
  alterparam code=4
  reset
  tran 5p 127n
  wrdata energy_untrimmed.txt v(clk) i(vvddb) i(vvddc) i(vvdds) i(vvddd) i(vvddp) i(vvddl) i(vvddw) i(vvddr)
end
.endc
.end
