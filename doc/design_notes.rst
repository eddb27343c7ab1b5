===================
HOYCS design notes
===================

1. Purpose
==========

These notes keep each design failure met while the macro was built, with its
cause and its fix, and the CPU time of the testbenches. Figures name the run
that gave them. Runs named "scratch" were made outside the project, on a
single block with ideal sources at its pins, and only guided a choice.

2. Design failures
==================

2.1 Release path too slow
-------------------------

The first write column released its driver and opened the switch six gates
after WEN, 300 ps at tt in a scratch run of hoycs_wrcol alone, against a budget
of 100 ps at ss. The cause was a chain of minimum NAND gates (release, hold,
enable) in series with an inverter. The driver enable is now one AOI22 gate of
CSEN, the release, WEN and DWEN, and the pull-up gates are NOR gates of the
opposite pull-down gate and the precharge, so the enable inverter is gone. The
switch gate is still taken from both pull-up gates, so it opens only after the
whole driver has let go.

2.2 Flip detected too late in a scratch testbench
--------------------------------------------------

A scratch testbench changed D 130 ps before HOLD rose, and the flip latch
closed before the XOR output had settled, so a flip write was driven from the
rails as a non-flip one. The circuit was right and the testbench was wrong.
The project's testbenches change every write input 0.5 ns after CLK rising,
while the input latches are still closed, so the new value reaches the flip
latch when HOLD falls at the end of the previous write.

2.3 Flip saving short of 25%
----------------------------

A scratch run of hoycs_wrcol at tt with ideal control edges and 30 fF bitlines
gave 74 fJ for a flip write against 93 fJ in conventional mode, a saving of
20%, before the generator's share is added. The bitline charge behaves as
planned (28 fJ against 54 fJ, with the pull-ups on a separate supply), but the
column's logic draws 41 to 50 fJ a write in either mode, against the 10 fJ of
the plan's budget. The switch gates alone take 9 fJ a flip. The row stands
in signoff/pending with the figure of the energy testbench.

2.4 Energy integral depends on the time step
---------------------------------------------

A scratch run of the control block and write column gave 70.5 fJ for one write
with a 5 ps print step and 61.0 fJ with 25 ps, while edge times moved by 10 ps
only. The energy testbench therefore runs with a 5 ps step. In the window
testbench a 50 ps step moved the replica's bitline level at switch-off by 1 mV
but the switch-off time by up to 60 ps, so the two measured codes run with
20 ps. The search, which only reads PASS, runs with 100 ps, and the pattern
and power testbenches with 50 ps.

2.5 Input hold time too long
----------------------------

The input latches first closed on HOLD, which came from WACT through the window
generator, 560 ps after CLK rising at tt in a scratch run of the window
testbench. Inputs changing 0.5 ns after the edge were then taken into the
write in progress. The window generator now closes HOLD from CK, the control
block's buffered clock, two gates after CLK rising, and WACT and DWEN keep it
closed to the end of the write.

2.6 Window closed before the switch opened
------------------------------------------

The release path of a flip column (WEN, the release NAND, the driver AOI, both
driver gates and the switch NOR) took 430 to 560 ps after WACT at tt, while the
first window generator counted its window from WACT. At code 4 the replica's
switch never opened. The release path's series stacks were widened, and the
window generator now starts its trimmed stages after a chain of fourteen
minimum inverters of the same depth, so the window is counted from the
switch turning on. At tt, code 4, the switch now opens 560 ps after WACT and
stays open 580 ps, and column 0 reaches a residual of 17 mV (window testbench,
scratch run before the sign-off configuration).

2.7 Operating point of the whole circuit
----------------------------------------

With DC supplies, ngspice's operating point of the core testbench failed after
gmin and source stepping inside the trim search, and each failed attempt cost
minutes. The testbenches now ramp the supplies over the first 0.5 ns from the
trivial operating point at 0 V, and the first clock edge comes at 1 ns. The
leg bias of the window generator carries only a subthreshold current, so it
would take tens of nanoseconds to charge its decoupling after such a ramp. The
testbenches start that node at its settled value, 0.6 VDD, with an initial
condition, as after a power-up long before the first write.

2.8 Trim search never passes
----------------------------

In every trimmed testbench at tt the search fails at every code and falls back
to code 7, so trim_failed is 1 (window, energy, pattern and power testbenches).
Two causes were found in scratch runs of the window testbench at tt:

* The comparator's preamplifier input devices load the replica bitlines with a
  nonlinear capacitance. With both comparator copies enabled, the replica's
  bitlines settle at 0.645 V instead of 0.601 V (which they reach with the
  comparators disconnected), 45 mV above mid-rail. With VREF at VDD/2 + 40 mV,
  the replica's WBL cannot fall below VREF at any residual.
* The preamplifier's output recovers from the bitline's 0.6 V step with a time
  constant of 0.4 to 0.8 ns, so at the comparator's clock it still shows the
  sign of the previous input. With shorter preamplifier loads and more tail
  current the output followed in time, but the decision margin was then only
  the 10 mV left by the common-mode shift.

The comparator needs a differential input (the replica's WBL against its own
WBLB plus an offset set by VREF) or an input stage with a much smaller and more
linear capacitance. Until then the residual and gap rows are measured at code 7,
the longest window, and trim_converges stays pending.

2.9 Window generator energy
---------------------------

The window generator draws about 490 fJ a write at tt in the energy testbench,
against the 96 fJ of the plan's budget, which adds 31 fJ to every column's
write energy. About 200 fJ charges the input capacitance of the 17 columns and
the estimated wires on IWEN, DWEN, HOLD and HOLDB (measured at 1.2 to 2.1 fF a
pin and column), and the rest is the generator's own chain and drivers. With
the column's own logic (section 2.3) this leaves the flip saving at 13.7% at tt
(energy testbench). The non-flip saving is 70.1%.

2.10 Read data valid too late
-----------------------------

The first sign-off run of the pattern testbench (before this fix) read every
word right at the end of its valid interval, at every corner, but Q was still
high 0.7 ns after CLK falling: it settled 1.1 to 1.16 ns after the edge at tt.
The read enable waited for the delayed clock (six long inverters) and two
buffers. REN now follows CLK through three stages, and the RBL precharge is
one wide NAND gate that stops three stages after CLK falling, ahead of the read
wordline.

2.11 Power window past the end of the run
------------------------------------------

In the sign-off run of commit a16d0d6 the power testbench's measurement asked
for the supply energy up to 51.025 ns, one period after the last random
cycle's edge at its mid-rail crossing, while the run stopped at 51.0 ns, and
the measurement refused the window. The testbench now runs to 52 ns. Over the
first seven random cycles of that run the macro drew 0.467 mW at tt.

2.12 alterparam inside a loop
----------------------------

In an ngspice control loop, ``alterparam code = $&trial`` with spaces around
the equals sign left the value empty, and every code of the search ran with
the old one. The search writes ``alterparam code=$&trial``.

3. Block findings not yet mended
================================

The block-level runs below were made outside the project, one block at a time,
with the loads and corners of the plan. Each is kept here because it bears on
a row or a margin.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Finding
   * - hoycs_bitcell
     - Hold leakage is 1.99 nA a bit at ff, 1.32 V and 85 C with each cell
       opposite its held bitlines, against the 1 nA stretch figure. Longer
       channels leak more in this kit (0.53 nA at L 0.13 um, 2.6 nA at
       0.25 um, for W 0.15 um), so the 8T cell stays at minimum L. The
       leakage testbench gives 1.95 nA.
   * - hoycs_bitcell
     - At ss and sf the cell fails to flip when the wordline and a slow driver
       start together from mid-rail. It flips when the driver leads the
       wordline by 150 ps, which is the order DWEN gives (driver two gates,
       wordline through the enable gate and the decoder).
   * - hoycs_rdcol
     - Q is valid 0.70 to 0.73 ns after CLK falling at ss with the real read
       wordline load, at the limit of the 0.7 ns budget.
   * - hoycs_sa
     - Input offset sigma 3.47 mV over 30 seeds at tt, 3-sigma 10.4 mV against
       the 10 mV budget. Kick on INP 6.5 mV at tt and 11.7 mV at ff, against
       5 mV.
   * - hoycs_sa
     - DWENR comes 1.2 to 1.3 ns after DWEN at ss, so in a trim write the
       replica's driver restores its bitlines after WEN falls rather than
       before. The replica writes no cell, so this costs no function.
   * - hoycs_pgen
     - The guard step cuts the residual about 2 times at tt but only 1.3
       times at ss, where the bitlines settle with a time constant of about
       1 ns, against the 3 times of the plan.

4. CPU time
===========

The times below are the wall time of each single-threaded ngspice run (with its
post-processing) in the whole sign-off run of commit a16d0d6 under `.ci/run`,
taken from the start and end stamps of each run folder while eight runs shared
the eight cores. The trim search failed in most runs, so each ran all eight
codes.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Testbench
     - Time a run
     - Runs in a whole sign-off run
   * - pattern
     - 8 to 15 min
     - 5 corners
   * - energy
     - 5 min
     - 5 corners, and 5 more for the planted fault
   * - window
     - 0.5 to 1.7 min
     - 30 samples at each of 5 corners
   * - power
     - 11 min
     - tt only
   * - leakage
     - under 1 min
     - ff only

The whole run is dominated by the 150 window runs and by the power testbench,
which the sign-off tool starts only after them. The whole `.ci/run` of commit
a16d0d6 took 55 minutes of wall time on eight cores, above the 30 minutes
aimed at.
