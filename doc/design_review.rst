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
       input capacitance, and the planted fault is aimed at a row without
       samples (the trim write testbench's since the column rework).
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
     - WA and WE are held in latches that close with HOLD and reopen only
       after the wordline has fallen. Since the column rework, D is held in
       each column's latch, which WEN closes two gates after CLK and holds to
       the end of the write.
     - pattern testbench, whose inputs change 0.5 ns after their edge.
   * - DR-7
     - An XOR selected by the bitlines shorts D to its complement while both
       bitlines sit high or at mid-rail.
     - serious
     - The XOR is selected by the latched data and passes the bitlines. The
       flip state is held by the release through an OAI21 whose x and
       release pull-ups are in series, so a mid-rail x draws no current.
     - energy testbench in both modes, and its figure
       idle_conventional_na, 12.6 nA at tt (design notes, section 7).
   * - DR-8
     - In conventional mode the precharge overlapped the falling wordline.
     - serious
     - The conventional precharge was gated by HOLD, which fell only after
       the generator's delayed copy of DWEN. Since the column rework it waits
       for both WEN and DWEN to fall, two gates after DWEN, while the
       wordline falls through its enable gate and the decoder.
     - pattern testbench, conventional cycles. Whether the precharge now
       overlaps the falling wordline at ss has not been measured; the
       pattern testbench at ss gave no bit error.
   * - DR-9
     - IWEN falling before WEN could reopen the switch at write end.
     - serious
     - The switch gate is a three-input NOR of the footer gate, IWEN and
       the inverted CSEN. The footer turns on at DWEN and stays on to the end
       of the write, so no order of falling edges reopens the switch.
     - window testbench, gap row (a negative gap is an overlap).
   * - DR-10
     - A planted switch fault of minimum width could not be caught.
     - serious
     - The planted circuit fault of this release swaps WBL and WBLB at the
       XOR. Since the column rework a flip taken for a non-flip keeps the old
       value, so the fault is aimed at trim_pass_premise: the replica's write
       of 0 never shares and PASS stays low (scratch signoff sim of the
       trim write testbench at tt with the patch applied). Aimed at
       nonflip_saving it was not caught at tt, because the lost flip write
       left the following non-flip write a flip as well.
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

4. Second round of the design review
====================================

The second round of the design review, made after the first cut's runs,
raised the items below. The last column says what answers each item now, and
what is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by, and result
   * - R2-1
     - The periphery's energy is five times the plan's budget, and the flip
       saving 13.7%.
     - serious
     - The column was rebuilt without the flip latch and the HOLD nets, with
       a shared header and footer, and the generator's drivers were sized to
       their loads (design notes, sections 2.19 and 5.1).
     - Energy testbench with each supply's share. Absolute write energy fell
       in both modes, but the flip saving is 5.5% at tt (attempt 4 of the
       design notes, section 5.1), and the row stays open with the analysis
       there.
   * - R2-2
     - The trim search fails at every code and corner.
     - serious
     - Differential comparator against a threshold from VREF, with the
       replica's capacitance matched (design notes, section 2.13).
     - Window testbench prints the code of every sample. The offset
       testbench misses its budget (24 to 37 mV against 10 mV, design
       notes, section 2.23).
   * - R2-3
     - The write outlasts the cycle at ss.
     - serious
     - WEN rises two gates after CLK, WDONE ends WACT at once, and the
       switch is 2 um (design notes, sections 2.20 and 2.21).
     - WDONE 3.49 ns after CLK at ss with the code found there, in a
       scratch run of the window testbench; pattern testbench at ss.
   * - R2-4
     - Q is later at ss and sf than the 0.7 ns at which it was sampled.
     - serious
     - The pattern samples Q from 1.2 ns after CLK falling to the next
       CLK falling.
     - Pattern testbench at every corner.
   * - R2-7
     - The guarded window may not fit the ss write.
     - serious
     - The switch is sized from the window testbench's search at ss, which
       with 1 um needed about 2 ns and with 2 um passes at code 3.
     - Window testbench at ss, and the write end above. The switch still
       opens 0.94 ns after CLK at ss, against 0.45 ns in the plan's budget.
   * - R2-8
     - The switch sized for ss breaks the flip-only budget.
     - serious
     - Not met. A 1 um switch would fit the ss budget only with the plan's
       faster write start, which the column does not reach yet, so the
       function at ss was kept and the switch is 2 um, at about 7 fJ a flip
       more (design notes, section 5.1).
     - Energy ledger, flip_saving in signoff/pending.
   * - R2-9
     - A lightly loaded comparator cannot meet the offset budget.
     - serious
     - The differential comparison stays. Its offset is now simulated.
     - Offset testbench, row sa_offset, unmet (design notes, section 2.23).
   * - R2-10
     - A 30% tracking tolerance uses up the guard step of a code found at
       27 C.
     - serious
     - Not mended. The legs are biased at 5/9 VDD. Removing the lead chain
       narrowed the spread across process but broke the residual row at ff
       over mismatch, so neither the temperature nor the process tracking
       is met after three attempts (design notes, sections 2.22, 2.24 and
       2.26).
     - Tracking testbench, row tracking_temperature, unmet; crossing
       testbench, row crossing_residual at tt.
   * - R2-5
     - The trim range is compressed and too long.
     - minor
     - The lead chain was cut from fourteen stages to six. Without it code 0
       failed at every corner, but the comparator's offset then let the
       search pick a code too short for column 0 at ff (design notes,
       section 2.26), so the range waits on the comparator's offset.
     - Window testbench, its printed trim code over 30 samples at each
       corner; the trim range in signoff/pending.
   * - R2-6
     - The power-up time of the legs' bias is not shown.
     - minor
     - None needed in the circuit so far.
     - Power-up testbench.
   * - R2-11
     - The CPU budgets exceed 240 CPU-minutes.
     - minor
     - Not met: the pattern testbench runs its search on the whole macro,
       and the offset and tracking testbenches add about 60 CPU-minutes.
     - CPU times in the design notes, section 4, and CI's wall time.

5. Third round of the design review
===================================

The third round read the plan of the lean write column against the specification. Its
findings are listed below with the testbench that covers each and its result in the
sign-off run of commit 90c509d (schematic macro) or the core run of commit e30075f
(extracted core).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by, and result
   * - R3-1
     - With DWEN two gates after IWEN the gap is zero or negative, since the
       switch is off as soon as its gate starts to fall.
     - serious
     - DWEN is timed from SHR at the far end of its net, through a dummy
       capture node and inverter, then three gates.
     - Gap at least 114.6 ps on the schematic and 111.6 ps on the extracted
       core, mean - 3 sigma over 30 samples, at ff.
   * - R3-2
     - The flip saving fails at ss on the plan's own figures once the latch,
       generator and replica are added.
     - serious
     - Keeper cut off while a flip column shares and while the drivers drive,
       ledger at ss (design notes, sections 5.2 and 5.3).
     - Not met: 7.3 to 13.0%, out of reach by the analysis there; listed in
       signoff/pending.
   * - R3-3
     - At ss one guard step cuts the residual only 1.5 to 2 times.
     - serious
     - Switch 1.2 um and VREF at VDD/2 + 60 mV, chosen from the window
       testbench at ss over 30 samples.
     - Residual 78.6 mV at ss before the final sizing (signoff sim) and
       86.2 mV in the sign-off run, mean + 3 sigma; codes 5 and 6 at ss.
   * - R3-4
     - A trim write with CSEN low passes at code 0.
     - serious
     - The replica's CSEN pin is tied high and its precharge off (design
       notes, section 2.36).
     - trim_csen_independent met.
   * - R3-5
     - The CPU table does not close.
     - serious
     - Not mended; the energy testbench now runs three cycles a write.
     - The whole run took 54 minutes of wall time on 8 cores.
   * - R3-6
     - The window and core testbenches must load SHR and DWEN with 16
       columns.
     - minor
     - The loads are worked out from one column's measured pin charge.
     - column_loads_estimated.inc.
   * - R3-7
     - A search write after reset starts from the keeper's operating point.
     - minor
     - The search writes 1 before 0.
     - Trim write testbench, met.
   * - R3-8
     - TRIM_EN and RD changed at CLK falling inside a trim write at ss.
     - minor
     - They are captured at CLK rising, and the replica's data latch closes
       with the control block's hold like the columns'.
     - Trim write testbench, met at every corner.
   * - R3-9
     - The pattern and power rows run on the schematic, so the drawn core's
       write at ss ending past the next edge went unseen.
     - serious
     - Not mended (design notes, section 2.39).
     - macro_drawn_core in signoff/pending, open.
