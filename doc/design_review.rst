=====================
HOYCS design review
=====================

1. Scope
========

The plan of the macro was reviewed against the specification before any circuit
was drawn, by reading and by arithmetic, with each finding worked through a
concrete failing case. The plan was then fixed, and the circuit follows the
fixed plan. The table below keeps each finding, the fix that is in the circuit,
and the testbench or run that covers it. The result column names the run that
gave it. A result that is not yet available says so.

2. Findings
===========

The findings are listed below in the order of the plan review. Severity is
serious where the macro would miss a row of the specification, and minor where
it would only narrow a margin or a datasheet figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by, and result
   * - DR-1
     - The benches' CPU time summed to 211 CPU-minutes, and a fault aimed at a
       sampled row reruns 150 window runs, so CI would not close in time.
     - serious
     - Each code is tried with one short run of two trim cycles under
       alterparam and reset, the search stops at the first pass plus one, the
       window testbench loads the generator with the other columns' measured
       input capacitance, and the planted fault is aimed at the energy row,
       which has no samples.
     - The CPU time of each testbench and the wall time of CI, in the design
       notes (section 4).
   * - DR-2
     - The flip saving has almost no margin: sharing saves only on the
       bitline capacitance to ground, and the flip-only logic and the
       generator's share cost 8 to 17 fJ.
     - serious
     - WBL and WBLB carry 27 fF of estimated wire to ground and 2.5 fF to each
       other. The release and switch logic is built mostly of minimum
       devices, and the generator is loaded with the other columns' input
       capacitance, taken from one column at tt, in the energy testbench.
     - energy testbench, flip_saving at every corner. It prints the column's
       and the generator's share together, not each part. The row is unmet
       (13.7% at tt) and stands in signoff/pending.
   * - DR-3
     - The switch cannot finish sharing at ss, 1.08 V and 0 C with plain
       starved inverters: the switch is ten times slower there, logic only 1.5
       times.
     - serious
     - The window stages are starved by legs biased like the switch at
       mid-rail, the codes step geometrically, and the write ends self-timed.
     - window testbench at all five corners with 30 samples, residual and
       gap rows.
   * - DR-4
     - A single-ended comparator with a 15 mV offset sigma fails every code
       in 13% of samples, or passes a 170 mV residual.
     - serious
     - The comparator decides on WBL - WBLB against VREF - VDD/2, with both
       references sampled on capacitors that match the bitlines (design
       notes, section 2.13), and the codes step by about 1.4 times.
     - The window testbench prints the code found in every sample, and a
       failed search as trim_failed. No offset testbench is built yet; the
       3-sigma offset is about 19 mV by arithmetic from the kit's mismatch
       figures, against 10 mV.
   * - DR-5
     - The comparator decided while DWEN already moved the replica bitline.
     - serious
     - The comparator is clocked by the replica's own switch gate falling,
       and the replica's driver enable waits for the comparator to resolve.
     - Trim search of every trimmed testbench. The move of the replica's WBL
       between switch-off and the decision is not printed yet.
   * - DR-6
     - The write wordline outlived WA and D, so a second word could take the
       data.
     - serious
     - WA, WE and D are held in latches that close with HOLD and reopen only
       after the wordline has fallen.
     - pattern testbench, whose inputs change 0.5 ns after their edge.
   * - DR-7
     - An XOR selected by the bitlines shorts D to its complement while both
       bitlines sit high or at mid-rail.
     - serious
     - The XOR is selected by the latched data and passes the bitlines, and
       the flip latch's input stage is cut off while it holds.
     - energy testbench in both modes. The idle supply current in
       conventional mode is not measured yet.
   * - DR-8
     - In conventional mode the precharge overlapped the falling wordline.
     - serious
     - The conventional precharge is gated by HOLD, which falls only after
       the generator's delayed copy of DWEN.
     - pattern testbench, conventional cycles.
   * - DR-9
     - IWEN falling before WEN could reopen the switch at write end.
     - serious
     - The switch gate is a three-input NOR of the release, IWEN and DWEN.
     - window testbench, gap row (a negative gap is an overlap).
   * - DR-10
     - A planted switch fault of minimum width could not be caught.
     - serious
     - The planted circuit fault of this release swaps WBL and WBLB at the
       XOR, aimed at nonflip_saving.
     - The fault entry of signoff/hoycs.toml.
   * - DR-11
     - Q could not be held to the next read's completion.
     - minor
     - Q is valid from 0.7 ns after CLK falling to the next CLK falling, and
       the output latch closes at CLK rising, before the precharge restarts.
     - pattern testbench samples Q in that interval only.
   * - DR-12
     - Hold leakage depends on the pattern.
     - minor
     - The leakage testbench holds every cell opposite its bitlines.
     - leakage testbench at ff (stretch row).

3. Second review
================

A second review of the plan, by reading alone, raised the three cases below.
Each was run on the shortest testbench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by, and result
   * - SR-1
     - PASS kept an old value when the comparator was not clocked, so a
       search could accept an untested code. In conventional mode the
       replica's switch would never pulse.
     - serious
     - PASS is cleared from the start of every replica write to its window
       end. The comparator is armed only by the replica's own switch gate,
       so a write whose switch never opened leaves PASS cleared. The
       replica's CSEN is tied high, so a trim write shares whatever the CSEN
       pin is.
     - trimwrite testbench, own rows trim_pass_cleared and
       trim_csen_independent at every corner.
   * - SR-2
     - trim_converges would pass if the search logic read PASS one cycle
       early and fused too short a code.
     - serious
     - Not built yet: the trim-search logic is to read PASS only at the edge
       that ends the write of 0, and its testbench is to compare its code
       with the testbench's own search on the same replica.
     - Listed in signoff/pending until the logic and its co-simulation are
       built.
   * - SR-3
     - The flip saving left out the charge of WEN, which the control block
       drives into every column, and the budget assumed no residual.
     - serious
     - The WEN driver runs from its own supply in the energy testbench, and a
       sixteenth of it, with a sixteenth of the replica's supply, is added to
       both modes.
     - energy testbench, which prints each supply's share of every write.
