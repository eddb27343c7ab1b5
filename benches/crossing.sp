HOYCS crossing testbench: code found at 27 C, residual at 0 C and 85 C
* ------------------------------------------------------------------------------
* crossing.sp
* Residual at 0 C and 85 C with the 27 C code
* ------------------------------------------------------------------------------

.param code=4
.include core_fixture.inc
.include column_loads_estimated.inc
.include stimulus/window.inc
.save v(clk) v(pass) v(vdd) v(iwen) v(dwen) v(swg0) v(wbl0) v(wblb0)

* ------------------------------------------------------------------------------
* Search at the run's temperature
* ------------------------------------------------------------------------------
* The run's temperature must be 27 C, which the post-processing checks. Every
* reset in the search reloads it.
.include search.inc

* ------------------------------------------------------------------------------
* Found code at 0 C and 85 C
* ------------------------------------------------------------------------------
* A failed search writes no waveforms, so the post-processing fails on it
* instead of measuring a code that nothing found.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if trim_failed eq 0
  foreach celsius 0 85
    alterparam code=$&trim_code
    reset
    * Set the temperature after reset, because reset reloads the deck's own
    * temperature and drops an option set before it.
    option temp=$celsius
    tran 20p 25.6n
    wrdata crossing_{$celsius}c.txt v(clk) v(iwen) v(dwen) v(swg0) v(wbl0) v(wblb0)
  end
end
.endc
.end
