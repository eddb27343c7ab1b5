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
20 ps. The search, which only reads PASS, first ran with 100 ps and now runs
with 20 ps (section 2.17), and the pattern and power testbenches with 50 ps.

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

The comparator was redesigned to compare the replica's WBL with its WBLB
against a threshold taken from VREF (section 2.13), which takes the level at
which the bitlines meet out of the decision.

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

2.13 Differential comparator
----------------------------

The comparator now decides on WBL - WBLB against VREF - VDD/2, so the level
at which the replica's bitlines meet no longer matters. It is a StrongARM
with four inputs: WBL and a divider midpoint on one side, WBLB and VREF on the
other. Three attempts led to the present circuit, each run as a scratch copy
of the window testbench at tt with a fixed code.

* PMOS inputs (2u/1u each) were chosen first for the kit's lower PMOS
  threshold mismatch (2.2 mV um against 3.9 for NMOS). With inputs at
  mid-rail neither output reached VDD/2 within 0.8 ns of the clock. At
  VDD/2 a 4u/0.5u PMOS carries 19 uA at tt and 6 uA at ss, an NMOS 137 and
  59 uA (operating points of one device).
* NMOS inputs of 4u/1u, with the references fed through 10 kohm and 54 fF,
  decided, but the kickback pulled every input down by 150 to 230 mV, most of
  the overdrive. The reference pair, whose nodes recover through their
  resistors, lost more of its difference than the bitline pair (43 to 23 mV
  against 29 to 24 mV 200 ps into the decision), so the decision at a 14 mV
  residual was close to a coin toss.
* Both references are now sampled on capacitors that, with their input
  device, match a bitline's 37 fF, and held from the start of the window. All
  four inputs then float on equal capacitance at the decision, and the kick
  scales the bitline difference and the threshold alike. The inputs are
  3u/0.5u, which halves the kick. At tt and code 4 the comparator passes a
  14 mV residual against a 46 mV threshold in 0.35 ns.

The sampling switches are 3u transmission gates, 24 kohm at ss at mid-rail.
With 0.3u gates the held VREF was still 40 mV high 7 ns after power-up at ss,
so code 0 passed there.

2.14 Threshold divider switched off inside a trim write
-------------------------------------------------------

The divider first ran only while the TRIM_EN pin was high. A tester changes
TRIM_EN at CLK falling, or just after the hold time, while the write of 0 is
still in progress, so the midpoint floated before it was sampled and moved by
46 mV. The trim write testbench at tt read PASS low at code 7. The divider now
runs while TRIM_EN or the latched replica write enable is high.

2.15 Trim write of 0 lost behind the write of 1
-----------------------------------------------

At ss with mismatch the window testbench found no passing code in 17 of 30
samples. With codes 6 and 7 the write of 1 ran about 6 ns past its CLK edge,
so the write of 0 in the next cycle was never started and the column gave no
figure. The trim sequence of every testbench now rests one cycle between the
write of 1 and the write of 0. This only keeps the trim writes apart: a write
still outlasts its 5 ns cycle at ss with the longest codes, against the
write budget of 4.3 ns, and back-to-back writes at ss remain open (bit_errors
in signoff/pending).

2.16 First write lost after power-up
------------------------------------

With the rest cycle in place, 4 of 30 samples at ss still gave no figure.
In each, column 0 came out of the supply ramp holding 0 and the first write,
at the first CLK edge, never reached it, because the input latches were still
closed from power-up. The macro has no reset, so every testbench now starts
with one cycle without a write or trim write after the supply ramp. The
power-up sequence of the datasheet, and the number of such cycles it needs,
are still to be taken from a power-up testbench.

2.17 Time step too small during the supply ramp
-----------------------------------------------

Search trials in three mismatch runs stopped 0.3 to 0.4 ns into the run,
during the supply ramp, with a time step too small: the sign-off run of commit
a632ae2 at tt (sample 20, on TRIM1), a window run at sf (sample 29, on VREF)
and the sign-off run of commit 67846cb at fs (sample 12, on TRIM0). The sf and
fs cases were run again alone. A tighter reltol (1e-4) or trtol (1) cured the
sf case at 1.5 to 2 times the CPU time, and so did 20 fF of pin and wire
capacitance on the bench pins, which the testbenches now carry, but the fs
case stopped with it too. The fs case ran only when the same trial was cut
to 1 ns, or was given a largest internal step of 50 ps or less: ngspice
limits its step to the print step, 100 ps in the search, which let it cross
the 0.5 ns ramp in a few long steps while the latches resolve. The search now
runs with a 20 ps step, as the measured runs of the window testbench always
did, at about 30% more CPU time a trial (fs, code 3). Such stops depend on
the mismatch sample and the code, and a run that still stops fails its row.

2.18 Window longer than the run at ss
-------------------------------------

In the sign-off run of commit a17fa35 one ss sample (23) found no passing
code, and at code 7 its switch stayed open for 5.0 ns, from 1.6 ns after the
CLK edge of the write of 0 to past the end of the 22.6 ns run, so the sample
gave no figure. The search and the window testbench now run to 25.6 ns. The
window at code 7 in that sample is 1.7 times the nominal one at ss, which
belongs to the trim range that is still open (section 3).

2.19 Column logic paid out of the flip saving
---------------------------------------------

The energy ledger of the first cut (section 5) left only 16.8 fJ of column
energy between a conventional and a flip write, against about 27 fJ of
bitline charge that sharing saves, and 36.5 fJ of shared supplies in both
modes. The column was therefore rebuilt around fewer nodes that toggle on a
flip. The flip latch and the HOLD and HOLDB nets to every column are gone:
the release NOR3 (wenb, DWEN, flipb) holds flipb low through an OAI21 once it
has risen, so the XOR output may follow the bitlines to mid-rail. The release
turns off one header PMOS and, through an AOI21, one footer NMOS shared by
both bitline inverters, and the switch NOR3 opens once the footer is off.
The driver's data latch is open only while the footer is off, so the
bitlines keep the old data between writes. Section 5 gives the ledgers of
this and the following attempts.

2.20 Column data latch closed too late
--------------------------------------

The reworked column closed its data latch with WEN, which rose 0.5 ns after
CLK at tt and 0.78 ns at ss, while D may change 0.5 ns after CLK. A tracking
testbench run at ss wrote the next cycle's data, and at tt the latch raced
the input. WEN is now wel and (CK or WACT): it rises two gates after CLK and
WACT holds it to the end of the write (0.45 ns after CLK at ss in a scratch
run of the window testbench, 0.49 ns before the WEN driver was widened to
6 um). The replica's RWEN follows the same form so that its window starts
where the columns' does. The comparator is armed and PASS is cleared by
RACT, which is WACT and the latched TRIM_EN as RWEN was before, because a
clear that outlasts IWEN cleared PASS after the decision: the window
testbench at ff then found no passing code. The margin of the data latch to
the 0.5 ns hold time at ss is about 50 ps.

2.21 Write longer than its cycle at ss
--------------------------------------

With the 1 um switch the window testbench at ss needed a window of about
2 ns for the replica to pass (code 5 failed at 40 mV, code 6 passed), so the
guarded code 7 ended the write (WDONE) 4.95 ns after CLK rising, and IWEN and
DWEN fell after the next edge. In the whole macro the next cycle's input
latches then stayed closed, a trim write carried over into the following
cycle and cleared PASS, and the pattern testbench's search found no code at
ss. Three changes bring it back. WACT is now act and not WDONE, so WDONE
ends WACT two gates earlier (260 ps from WDONE at ss against 400). The switch
is 2 um by 2 um, which halves the time to meet. The write enable starts with
CK (section 2.20). In a scratch run of the window testbench at ss with the
code that its search picked (4), WDONE rises 3.49 ns after CLK, DWEN falls
4.07 ns after it and the input latches reopen at 4.30 ns. The switch opens
0.94 ns after CLK, against the 0.45 ns of the plan's write budget.

2.22 Leg bias and the trim range
--------------------------------

With the legs at 0.6 VDD the search's first passing code was 1 at ff, 5 at
tt and 6 at ss (window testbench without mismatch), so ss needed five code
steps more than ff, and a guarded code at ss did not fit its write. At VDD/2
the spread fell to three codes, but at ss the legs sit so far below
threshold that one code step more than doubled the window (code 4 held the
switch open for 4.5 ns). The legs are now biased at 5/9 VDD from nine equal
diodes, and their widths were doubled with the 2 um switch, which needs half
the window. With the 2 um switch and the early write enable, the window
testbench's search picked code 1 in every sample at tt, ff, sf and fs (code 0
passes) and codes 2 to 5 at ss in the sign-off run of commit e5b4eba.
The fixed logic in the window (the lead chain's end against the switch's
opening, and the IWEN path) now takes most of the code-0 window at tt and
ff, so shortening the lead chain from eight to four stages still left code
0 passing there. With the lead chain removed (section 2.26) code 0 failed at
every corner without mismatch, but the residual row failed at ff.

2.23 Trim comparator offset
---------------------------

The offset testbench drives the comparator alone, each input loaded with
37 fF and let float before the switch gate falls, with the replica's edges.
INP - INM steps down through VREF - VDD/2 over 16 decisions, 4 mV apart and
then 0.4 mV apart around the first pass, in the same mismatch sample. Over
30 samples the offset is 3.7 mV mean with 9.4 mV sigma at tt and 11.5 mV
mean with 8.4 mV sigma at ss, against a 3-sigma budget of 10 mV (signoff sim
runs of the offset testbench with 30 samples, before the column rework,
which does not touch the comparator). With 10 mV in series with one gate at
tt, an input device moves the offset by 1.08 times that voltage and a latch
NMOS by 0.54 times, which by the kit's mismatch coefficients puts about
6.9 mV sigma on the four inputs and 5.8 mV on the latch NMOS pair. A larger
input pair would load the replica's bitlines beyond their 5% match, and the
latch pair alone exceeds the budget, so the comparator needs another
topology or an offset trim. The slowest decision is 0.84 ns at tt and up to
1.61 ns at ss after the switch gate falls.

Two more sizings were run with the offset testbench at tt over 30 samples
(signoff sim on scratch copies of the working tree), since the latch pair
does not load the bitlines. The table below gives the sigma and the
3-sigma bounds about the mean.

.. list-table::
   :header-rows: 1
   :widths: 46 14 20 20

   * - Attempt
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - 1, inputs 3u/0.5u, latch NMOS 1u/0.26u (as built)
     - 9.4 mV
     - -24.5 mV
     - 31.9 mV
   * - 2, latch NMOS 2u/0.52u
     - 7.7 mV
     - -20.3 mV
     - 25.7 mV
   * - 3, latch NMOS 2u/0.52u, inputs 6u/0.5u
     - 6.2 mV
     - -14.5 mV
     - 22.7 mV

Four times the latch area and twice the input area took 3.2 mV off the
sigma, and the kickback grew from 128 mV in attempt 2 to 200 mV with the
wider inputs, while the budget needs the sigma near 3 mV. Sizing cannot reach that
within the bitline's 37 fF.

A fourth attempt put a two-stage preamplifier with stored offset in front of
the StrongARM. Each bitline reaches it through a 10.6 fF series capacitor and
a 2 um transmission gate. While RWEN is low the capacitors sit on VREF and
the divider midpoint, the first stage's gates are tied to its drains, and
the latch side of each 46 fF output capacitor is held at the divider's 3/4
tap, so the offset of both stages is stored and the threshold is taken
through the same input pair. The stages are resistor-loaded pairs with
resistor tails and a gain of 3 to 3.5 each. Over 30 samples the offset was
-3.7 to +4.8 mV at tt (sigma 1.4 mV) and -6.2 to +7.0 mV at ss (sigma
2.2 mV) at mean -/+ 3 sigma, with a kickback of at most 3.2 mV and the
slowest decision 1.48 ns after the switch gate falls at ss (offset
testbench, signoff sim on a scratch copy). Each input loads its bitline with
14.4 fF by the charge of a 0 to VDD ramp, and the trim current rises from 30
to about 120 uA. In the window testbench on the schematic at ss, with the
replica's wire loads cut to keep that total, the search then picked code 1
in all 30 samples, so code 0 passed, and left 94.9 mV on column 0 at mean +
3 sigma. With the wire loads left as they were it picked code 2 and left
55.4 mV without mismatch, against code 4 and 15.3 mV with the present
comparator. A likely cause, estimated from the capacitances and not yet
simulated, is that the replica's bitlines, still at the rails, are switched
onto input capacitors that hold VREF and the midpoint, which would take
about a tenth of their difference before the window opens. If so, the input
switches must close on the bitlines before they are driven, or the stored
levels must sit at the rails. The rebuilt comparator is therefore not built
in, and the row stays in signoff/pending.

2.24 Window tracking
--------------------

The tracking testbench divides column 0's switch gate pulse by the time
constant of a copy of the sharing switch between two 37 fF nodes, taken from
120 mV to 40 mV of difference, for codes 0, 2, 4, 6 and 7 at 0, 27 and 85 C.
In the sign-off run of commit e5b4eba at tt the time constant is 69.6, 59.3
and 44.3 ps at 0, 27 and 85 C, the window at code 0 is 413 ps at 27 C, about
seven time constants, and the worst change of their ratio from 27 C is
36.7%, at code 0 and 85 C, against 15%. The same run gave 81.9% at ss, 17.8% at ff, 47.2%
at sf and 22.1% at fs. Most of the code-0 window is logic delay outside the
starved stages (the lead chain's end against the switch's opening and the
IWEN path), which slows when hot while the switch speeds up. At ss the
switch, with its source at mid-rail and its body at the rail, is below
threshold and its conductance rises 2.9 times from 0 to 85 C, against about
2 times for legs whose source is at VSS. Across process the spread is wider
still: the switch's time constant at 27 C is 375 ps at ss and 19.2 ps at
ff, 19.5 times apart, while seven code steps of 1.4 span 11 times, so no code range can hold code 0
failing at ff and a guarded code inside the ss budget. Section 2.26 tries taking
the fixed delay out of the window and compares a bias from a replica
switch. The crossing testbench finds a code at tt
27 C and uses it at 0 C and 85 C, where the worse residual was 7.2 mV in the
same run.

2.25 Leg bias low at ss after power-up
--------------------------------------

The power-up testbench ramps the supply over 1 us with no initial condition
on VBN. With nine 1 um diodes and a 2 um by 2 um NMOS as its decoupling, VBN
settled 1.81 ms after the ramp at ss, to 0.532 V instead of 0.600 V (12 mV
low at tt, 15 mV at fs), because the thin-oxide gate of the NMOS leaked a
current comparable with the divider's own. With that bias a code-4 write at
ss lasted about 5.4 ns, so every second write at 200 MHz was lost. Scratch
runs of the generator alone at ss gave 0.586 V with 10 um diodes and the same
NMOS, and 0.5997 V with the NMOS removed. The decoupling is now a 5 um by
5 um MIM capacitor (about 37 fF), and the diodes stay 1 um wide. With 10 um
diodes the bias settled within 0.3 ms at ss, but in the testbenches, which
start VBN at 5/9 VDD while the supplies are still at 0 V, the supply ramp
coupled VBN 50 mV above its settled value through the diodes' capacitance
(7 mV with 1 um diodes). The power-up testbench waits 10 ms before the first
clock edge, since at ss the bias now takes about 3.1 ms to settle.

2.26 Logic delay in the window
------------------------------

The window is the switch gate's pulse in column 0. It opens four gates after
WEN (wenb, the release NOR3, the footer AOI21 and the switch NOR3) and closes
after WACT, the two trimmed stages, the IWEN driver and the switch NOR3 once
more. A scratch run of the core testbench at tt with code 4 put the switch's
opening 594 ps after CLK and the six-stage lead chain's end at 581 ps, but
the IWEN path took 164 ps and the switch NOR3's fall 97 ps, so at code 0
about 360 ps of the 413 ps window was logic delay and 49 ps starved delay.
Logic delay does not follow the switch's time constant (2 times from ss to
ff against 19.5 times), and it slows when hot while the switch speeds up,
which is what the tracking figures of section 2.24 show.

DC runs of one leg and of the switch at mid-rail, at the five corners and
0, 27 and 85 C, gave a ratio of switch conductance to leg current within
0.60 to 1.31 of its tt 27 C value, so the starved stages on their own track
the switch within about two code steps. A leg bias from a replica switch
between a tap at 0.7 to 1.0 VDD and a diode, tried in the same runs, tracked
worse (0.18 to 1.88). The lead chain was therefore shortened rather than
the bias changed. Each row of the table below is a signoff sim run without mismatch
of the tracking and window testbenches on that working tree.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Attempt
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 1, six-stage lead chain (sign-off run of commit e5b4eba), tracking
     - 36.7%
     - 81.9%
     - 17.8%
     - 47.2%
     - 22.1%
   * - 2, two-stage lead chain, tracking
     - 33.0%
     - 73.8%
     - 16.1%
     - not run
     - not run
   * - 3, no lead chain, tracking
     - 32.0%
     - 67.5%
     - 14.9%
     - 38.6%
     - 23.8%
   * - 1, first passing code
     - 0
     - 1 to 4
     - 0
     - 0
     - 0
   * - 2, first passing code
     - 2
     - not run
     - 0
     - not run
     - not run
   * - 3, first passing code
     - 4
     - 4
     - 2
     - 3
     - 4

Without mismatch, attempt 3 has code 0 failing at every corner, and the
window over the switch's time constant at code 4 and 27 C spreads 3.4 times
from ss to ff (3.02 to 10.22) against 4.6 times before. Its worst change
over temperature is still at code 0, where about 120 ps of logic delay
remains at tt (WACT rises 67 ps after WEN, and the IWEN path and the switch
NOR3 are longer than the four gates that open the switch). At ss the
trimmed code 5 ended the write (WDONE) 3.65 ns after CLK rising, inside the
4.3 ns budget, and the pattern testbench at ss gave no bit error.

Attempt 3 is not built, because it breaks the residual row at ff. Over 30
samples at ff (window testbench, signoff sim on the working tree of attempt
3) the search picked codes 1 to 6, and in one sample the residual at the
trimmed code was 133 mV, against 100 mV. Once the code-0 window is no longer
than ff needs, the comparator's offset of about 9 mV sigma (section 2.23)
can pass the replica at a code too short for column 0. With the six-stage
lead chain the code-0 window at ff is about 15 time constants, so every
code leaves a small residual. The trim range and the tracking rows wait on
the comparator's offset, and the generator keeps its lead chain.
tracking_temperature stays in signoff/pending after these three attempts.

2.27 Drawn core
---------------

layout/hoycs_core.tcl draws the write column, the delay stage and the
generator in Magic with the PDK's device generators. Each device is placed
from a table and wired on fixed tracks, with no router. The first drawing of
the column, one device of each kind a row and one Metal2 track a net up a
73.75 um tall cell, had 262 fF of wiring, of which 41.9 fF on WEN, 38.6 fF on
CSEN and 16.4 fF on the release net. In the core testbench at tt the release
rose to only 0.6 V in 1 ns and column 0 never flipped. The column was redrawn
with up to two devices each side of a row's supply strip, every device gated
by WEN, CSEN or DWEN next to their rail band, and long tracks on Metal2 and
Metal4 by turns. That took it to 137 fF (WEN 8.5, CSEN 7.0, DWEN 6.7, IWEN 3.3,
release 7.2 and footer gate 7.7 fF). The first generator had 5.1 fF of wire on
each ramp node, about twice the ramp's own capacitance, and 234 fF in all.
With each delay stage redrawn as one local island of its ramp devices over
its legs, the ramp has 1.7 fF and the generator 165 fF. These figures are
sums of each net's capacitors in the extraction that `signoff extract` writes.

With the column drawn and the generator still a schematic, a scratch run of
the core testbench at tt found the switch gate high for only about 200 ps,
peaking at 0.92 V, because the wiring slows the release and the footer gate
but not the window. The drive then ended after DWEN had fallen, so the flip
state was still set, the release rose again and the switch reopened for
about 0.6 ns after the write and shorted the bitlines it had just driven.
The schematic has no such margin problem because it holds no wire inside
the column. With both cells drawn, the generator's own wiring lengthens the
window by about as much, and the core testbench (then still with the control
block as a schematic) without mismatch at code 4
gave a gap of 64.7, 100.8, 43.2, 74.0 and 59.5 ps and a residual of 0.9,
31.2, 8.7, 3.1 and 0.2 mV at tt, ss, ff, sf and fs, with no reopening of the
switch after the write at any corner (signoff sim of the core testbench on
the working tree that added the redrawn cells, switch gate read from each
run's waveforms).

Over 30 samples at ff the drawn core's gap was 25.7 ps at mean - 3 sigma
(core testbench, signoff sim), against the core_gap row's 30 ps, because the
column's switch NOR3 falls more slowly with its wiring while DWEN follows
IWEN by the same two gates. The DWEN gate's series NMOS pair was narrowed
from 0.9 to 0.7 um, which holds DWEN back by about 20 ps at ff and 50 ps at
ss. The same run then gave 45.5 ps at ff (0.5 um gave 82.7 ps but cost about
150 ps at ss). Those runs still held the control block, the column's cells and
the replica as schematics, which the core row does not accept, so the core
testbench now holds the drawn core alone: sources with the control block's
edges at tt drive CK, WEN and WACT, and capacitors stand for the column's
cells (30 fF on each bitline and 2.5 fF between them) and for the replica's
and control block's inputs. Its 30 samples at ff gave a gap of 37.1 ps at
mean - 3 sigma, and without mismatch 81.7, 131.7, 97.3 and 74.7 ps at tt,
ss, sf and fs (signoff sim of the core testbench on the extracted cells). On the schematic at ss and code 4, WDONE now rises 3.53 ns
and the input latches reopen 4.34 ns after CLK rising, against 3.49 and
4.30 ns before (scratch runs of the core testbench).

The macro's rows then still ran on the schematic. With the drawn cells in the
macro configuration and the other fifteen columns' estimated loads raised
to their drawn wiring (WEN 160, DWEN 125 and IWEN 70 fF), the window
testbench at tt picked code 1 and left a residual of 49 mV at nominal
mismatch, against 4.4 mV on the schematic, which 30 samples could take past
the 100 mV row. The energy testbench in the same set-up at tt gave a flip
write of 210 fJ (column 150.9, generator 38.0, WEN 19.5 fJ) against 100 fJ
on the schematic, a non-flip write of 75.6 fJ against 215 fJ for the
conventional write, and savings of 2.3% and 64.8%:
the drawn wiring doubled what a write toggles. The column was therefore
redrawn before the macro was moved onto the drawn core (section 2.28).

2.28 Macro on the drawn core
----------------------------

The column was drawn a third time, with two bays of four logic devices a row
beside the bitline devices, the rows ordered so that each net's devices sit
in neighbouring rows, Metal3 lines that do not overlap sharing a slot, and the
tracks on Metal4 over the bays. The cell went from 17.00 x 70.47 um to
21.45 x 36.37 um and its wiring from 137 to 100 fF (WBL 5.67 and WBLB 5.64 fF,
WEN 7.9, DWEN 6.7, IWEN 2.7, release 7.5 and footer gate 6.0 fF). About a
quarter of a femtofarad sits on each of the 176 via stacks, mostly the
fringe of the Metal1 strip and the Metal2 pad, so a lower figure needs
another wiring scheme (lines on Metal2 straight over the vias, tracks on
Metal3) rather than another row order.

On a scratch copy the macro configuration was run with the three drawn cells
given their layouts, and the other fifteen columns' load on WEN, DWEN and
IWEN in the core fixture set to fifteen times a drawn column's gate and wire
plus an estimated 15 fF of undrawn route (166, 140 and 76 fF). With these
loads the replica's switch opened 100 ps before column 0's at ss without mismatch, because RWEN drives one column
with the same driver ratio as WEN but without WEN's long rise, so the
replica passed at a code that left column 0 at 52.7 mV (window testbench,
signoff sim, code 3). Narrowing the RWEN driver from 0.45/0.22 um to
0.30/0.15 um put the replica's switch 20 ps ahead of column 0's. The
search then picked code 4 at ss and left 24.2 mV, and code 1 at tt with
6.4 mV (signoff sim without mismatch). The core testbench with these loads
gave a gap of 106.8 ps at ff, mean - 3 sigma over 30 samples, and 50.1 ps
with the estimated loads that it keeps.

On the drawn core a flip write at tt costs 186.6 fJ against 187.1 fJ for the
conventional one, a saving of 0.3%, and a non-flip write 67.8 fJ, a saving of
63.8% (energy testbench, signoff sim without mismatch). The column's own
supply takes 125.6 fJ of the flip write, the generator's sixteenth 39.7 fJ and
WEN's 19.8 fJ, against 78.4, 30.8 and 4.5 fJ on the schematic of the first
ledger (section 5). At ff the savings are -0.2% and 63.9%. The drawn wiring
of the column's logic and control nets costs about as much as the bitline
charge that sharing saves.

The pattern testbench on the drawn macro at ss without mismatch read nine of
its twenty words wrong: eight read back as all ones and one conventional
write was lost (95 bit errors). WEN reaches the far column's data latch
0.6 ns after CLK at ss with the drawn wiring, past the 0.5 ns input hold, so
the hold was raised to 0.8 ns, but the run with 0.5 ns gave 107 errors and
the one with 0.8 ns 95, so the hold is not the main cause. Upsizing the WEN
driver to twice its width gained only 60 ps. The cause is not found yet. The
window testbench on the drawn macro at ss over 30 samples gave a residual of
114.8 mV at mean + 3 sigma, with codes 1 to 5 picked, against the 100 mV
row, with the present comparator, and 26.1 mV with codes 5 and 6 with the
rebuilt one of section 2.23, whose replica bitlines move by only 12 to 14 mV
between switch off and the decision, against 108 to 117 mV before. The power
testbench on the drawn macro at tt gave 0.686 mW, against the 0.6 mW row and
0.439 mW on the schematic. The macro's rows therefore still run on the
schematic, with the estimated column loads and the 0.8 ns hold, and the drawn
core is signed off in its own configuration. The drawn loads, the narrower
RWEN driver and the rebuilt comparator were not built in, because on the
schematic they made the replica pass at codes too short for column 0 at ss
(section 2.23).

2.29 Input hold stuck after the first write
-------------------------------------------

The lean column's control block makes its own input hold, HOLD = ck or WACT
or DWEN, which the window generator made before. Its NOR output was first
named holdb beside the latch phase HOLDB, and ngspice reads names without
case, so the two were one node. HOLD stayed high after the first write and no
later write took its inputs (window testbench at ss, signoff sim). The NOR
output is now holdlow.

2.30 XOR joining the held bitlines
----------------------------------

The data latch is written by NMOS pull-downs, so its falling side leads its
rising side and both outputs are low for a moment while it flips. A
transmission-gate XOR selected by them then has both PMOS on and joins WBL to
WBLB through x. The keeper testbench at ff saw the held bitlines move by
165 mV when D changed between writes. An XOR of NMOS alone broke no path, but
x then rose only to VDD less a threshold (0.55 to 0.65 V at ss), and the
capture node fell 440 ps after SHR instead of 160 ps (scratch window run at
ss). The XOR keeps its NMOS at minimum size and takes PMOS of 0.15/0.26 um,
which carry little current while both are on and still pull x to VDD long
before SHR.

2.31 Shared header and footer moved the held bitlines
-----------------------------------------------------

With one header and one footer shared by both bitline inverters, as the plan
gave the driver, the inverters' inputs follow the open data latch between
writes. A new D then joined each held bitline to the floating header or
footer node (about 4 fF each with their junctions), and at ff WBL fell by
148 mV and WBLB rose by 111 mV (scratch keeper run). Each bitline now has a
tristate with its enables next to the bitline, so a new D moves only the
nodes inside the stacks, and the same run saw 44 mV on WBL, most of it the
charge that x takes from the bitline. The enables cost about 1 fJ a write
more on DWEN and its inverter than the shared pair.

2.32 Keeper crowbar in the flip write
-------------------------------------

The keeper, a cross-coupled pair 0.15/1.00 um, drew 4.2 fJ a flip at tt
(scratch energy run with a supply per part), against 1.8 fJ in the plan's ss
budget, because both its halves conduct near mid-rail while the switch
shares and while the driver takes the bitlines apart. The capture node now
foots its NMOS half and the switch gate heads its PMOS half, so the keeper is
off while a flip column shares, and DWEN cuts both halves while the drivers
drive. The same run then gave 2.1 fJ. What is left is drawn in the gap
between switch off and DWEN, when the keeper is on with the bitlines near
mid-rail.

2.33 Write outlasting its cycle at ss
-------------------------------------

With a 1 um switch and VREF at VDD/2 + 40 mV the search picked code 7 at ss,
a 3.9 ns window, and code 6 left DWEN falling 5.6 ns after CLK (scratch
window run at ss). The replica's bitlines reached 60 mV 1.55 ns after its
switch opened and 40 mV after 2.1 ns. The switch is now 1.2 um and VREF's
default VDD/2 + 60 mV, so the search picks code 5 at ss and tt (1.94 ns
window at ss) and column 0 is left at 38.5 mV at ss and 14.3 mV at tt
(window testbench, signoff sim without mismatch). The end of the write ran
through the control block (WDONE, WACT, IWEN, then DWEN, 0.8 ns at ss), so
WDONEB, the self-timed end, now ends DWEN at once through the DWEN gate and
resets the control block's latch directly, without an inverter on either
side.

2.34 Data latch closed before it flipped
----------------------------------------

The pattern testbench at ss read one word wrong (8001 read as 5555, eight bit
errors): in a write straight after another, DOPEN rose only as the next CLK
rose, with a rise time of 400 ps from its NAND's 0.6 um PMOS into 25 fF, and
fell again 0.55 ns later, before the latch had flipped (scratch pattern run at
ss). WDONEB now ends WACT two gates earlier, the hold NOR has WACT next to its
output, and the DOPEN gate is 1.2 um.

2.35 Data change missing from the energy ledger
-----------------------------------------------

A write's D reaches the open data latch during the cycle before the write,
so a ledger of one cycle from CLK rising leaves out the latch's flip, the
driver's input gates and the XOR, and at ss it also took the end of the
write and the conventional precharge into the next cycle. Each measured
write of the energy testbench now has a cycle before it and one after it to
itself, the ledger of a write is the charge of those three cycles less two
idle cycles, and the data change costs 8.1 fJ at tt and 9.3 fJ at ss in both
modes.

2.36 Replica's mode
-------------------

The plan gave the replica's precharge, keeper foot and capture hold-off CSEN
or TRIM_EN, so that a trim write with CSEN low shares from full swing. DWEN
enables the replica's driver on every write, though, so with CSEN low and
TRIM_EN low its precharge would either fight its driver on every ordinary
write or need a toggling net of its own. RD changes only in trim, so the
replica's CSEN pin is tied high and its precharge net off instead. Its
bitlines then hold full swing in both modes, a trim write shares from full
swing whatever CSEN is, and ordinary writes are non-flip writes of the
replica, which draw no bitline charge. The trim write testbench's row
trim_csen_independent covers it.

2.37 Drawn generator slower than its schematic
----------------------------------------------

The generator was redrawn for the lean column, 92.6 x 25.85 um, with about
65 fF on the nets that toggle on a write (WACT 7.9, iwenb 7.1, dwenb 5.1,
dcap 4.3, write6 4.2 fF and 2.1 to 2.5 fF on each stage of the write timer).
With its extraction and the schematic column at ss, code 5, the write timer
took 1.8 ns from DWEN to WDONEB instead of 0.8 ns, and the dummy capture's
inverter fell 205 ps after column 0's switch gate instead of 25 ps, so the
data latches reopened 0.96 ns after the next CLK edge (scratch window run at
ss). The timer's last four stages went from 0.15/0.3 um at L 0.4 um to
0.3/0.6 um at L 0.13 um, the dummy's precharge and inverter to twice a
column's, and the NOR, the NAND and the DWEN driver of the DWEN path to 0.5/2.0,
1.5/2.5 and 3/6 um. The same run then reopened the latches 4.9 ns after CLK,
and the pattern testbench at ss with the drawn generator read no bit error.
Both runs held the core fixture, whose other fifteen columns are estimated
capacitors, and the column before its driver pull-downs grew from 0.5 to
0.8 um. With the macro's own columns on SHR and DWEN, the drawn generator's
write at ss ends after the next CLK edge (section 2.39). On the schematic
the timer is now 0.66 ns at ss, and a conventional write from the rail
failed at tt with the first 0.5 um driver pull-downs (six bits at tt,
pattern testbench), which are now 0.8 um.

2.38 Comparator decisions that never change at ss
-------------------------------------------------

With the threshold at VDD/2 + 60 mV, the offset testbench gave no figure in 4
of its 30 samples at ss: the coarse ramp, 4 mV steps 30 mV either side of
the threshold, never changed the decision (sign-off run of commit 90c509d).
A coarse ramp of 6 mV steps, 45 mV either side, left 7 of 30 samples without
a change (signoff sim), so the ramp's range is not the cause. At tt the same
run gave an offset of -8.1 to 25.7 mV over 30 samples. The cause was not
found in this session, and sa_offset and sa_undecided stand in
signoff/pending.

2.39 Drawn core's write past the next edge at ss, and its power at tt
---------------------------------------------------------------------

The whole macro was run as the macro netlist wires it, with the extracted
generator and delay stages and the extracted column in every position, so
that SHR and DWEN carry the top level's own sixteen columns and the replica,
each input through an sg13g2_buf_2 with 80 ps edges and 10 fF on each Q.
These runs were made outside the sign-off and not repeated for this note, so
it gives their outcome without figures.

At ss, code 5, a write ends (WACT and DWEN fall) after the next CLK rising
edge, and the column data latches open again only after the next CLK falling
edge, so in back-to-back writes the next write is lost or writes the previous
word and the 200 MHz pattern reads wrong bits; tt, ff, sf and fs read none.
With the extracted generator and the schematic column the write still ends
after the next edge, and with the schematic generator and the extracted
columns it ends before it, so the drawn generator's wiring is the main cause
and the drawn columns add a smaller part. Without the top level's estimated
caps on SHR, DWEN, DOPEN, WPREB and IWEN, which the drawn columns partly
duplicate, the drawn write still ends after the next edge. The sign-off
pattern runs on the schematic generator.

At tt, code 4, with one random write and one random read a cycle, the macro
on the drawn cells draws more than the specification's 0.6 mW from VDD with
no wrong bit, and the same run with every cell's schematic well below it, so
the excess comes with the drawn cells' wiring. The power testbench runs on
the schematic.

Not mended: the generator's write timer and DWEN path are to be sized again
with the macro's own columns as their load, and the drawn cells' wiring cut
(wrcol_wiring). Until then the macro's rows run on the schematic, and both
rows stand open under macro_drawn_core in signoff/pending.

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
       wordline load, inside the 1.2 ns at which the pattern now samples it.
   * - hoycs_sa
     - The 3-sigma offset is 24 to 37 mV over 30 samples at tt and ss,
       against 10 mV (section 2.23).
   * - hoycs_sa
     - A decision pulls the replica's bitlines down by about 150 mV in common
       (scratch window run at tt). The replica's driver waits for the
       decision and then restores them, so no row is touched. The window
       testbench now prints this move as replica_move_mv.
   * - hoycs_pgen
     - The trim range is off centre. Code 0 passes at tt and ff (window
       testbench without mismatch, section 2.22), so a guarded code between
       1 and 6 does not exist everywhere.
   * - hoycs_pgen
     - The window does not track the switch over temperature or process
       (section 2.24).
   * - hoycs_pgen
     - In the first cut the guard step cut the residual about 2 times at tt
       but only 1.3 times at ss, where the bitlines settle with a time constant of about
       1 ns, against the 3 times of the plan.

4. CPU time
===========

The times below are the wall time of each single-threaded ngspice run, with
its post-processing, in the whole sign-off run of commit a632ae2 (`signoff run
signoff/hoycs.toml`), taken from the time stamps of each run folder while
eight runs shared the eight cores. Its last ten minutes, the planted fault's
reruns, shared the cores with a separate run of the window testbench.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Testbench
     - Time a run
     - Runs in a whole sign-off run
   * - pattern
     - 9.7 to 16.5 min (16.5 at ss)
     - 5 corners
   * - energy
     - 4.7 to 6.2 min
     - 5 corners, and 5 more for the planted fault
   * - window
     - 0.8 to 1.2 min at tt, ff and fs, up to 2.3 at sf and 2.9 at ss
     - 30 samples at each of 5 corners, 207 run-minutes in all
   * - power
     - 6.3 min
     - tt only
   * - trimwrite
     - 0.5 min
     - 5 corners
   * - leakage
     - under 1 min
     - ff only

The runs add up to about 330 run-minutes, the fault's reruns included. The
whole run took 53 minutes of wall time, of which 43 for the rows and 10 for
the planted fault. The search now stops at the first passing code, so the
window runs at tt, ff and fs take one or two trial runs, while ss still tries
up to all eight codes.

In the whole sign-off run of commit e5b4eba (`.ci/run` in a clean clone, 50
minutes of wall time, eight runs sharing the eight cores) the runs took the
wall times below, from the time stamps of each run folder: pattern 73 minutes
over five corners (21 at ss, where the search runs four trials on the whole
macro), energy 36, window 198 over 150 runs (at most 2.7 a run), offset 38
over 60 samples, tracking 27 over five corners, power 7.5, trimwrite 2.9,
crossing 1.1 and leakage under 1, about 385 run-minutes in all. The planted
fault's five reruns of the trim write testbench took 34 s. The power-up
testbench was not run, as no row used it then; single runs took 2 to 5
minutes a corner. The budget of 240 CPU-minutes is exceeded.

Since that run, the window testbench copies its untrimmed run from the
search where the search has already run code 4, and the window and energy
testbenches copy it from the trimmed run where the trimmed code is 4, and the core configuration
adds 150 runs of the core testbench and its DRC, LVS and extraction (under
a minute). The power-up testbench adds five runs of 2 to 5 minutes. The
whole sign-off therefore stays well above 240 CPU-minutes, which is not
met. In the whole sign-off run of commit a184bab (`.ci/run` in a clean
clone, 50 minutes of wall time) the run folders' time stamps give pattern
61.6, energy 26.5, window 193.2 over 150 runs, offset 34.6 over 60, tracking
23.7, power-up 16.9, power 6.9, trim write 2.6, crossing 1.0 and the core
testbench 9.4 run-minutes over 150 runs, about 376 in all, with eight runs
sharing the eight cores. The whole sign-off run of commit 85eb429 (`.ci/run`
in a clean clone, 55 minutes of wall time) gives, by the same time stamps,
pattern 68.8, energy 30.0, window 193.6 over 150 runs, offset 42.2 over 60,
tracking 32.7, power-up 23.0, power 7.9, trim write 3.1 and crossing 1.2
run-minutes, about 400 in all, and the core configuration took 92 s of wall
time for its 150 runs. Eight runs shared the eight cores, so these wall times
may be above each run's own CPU time (one window sample at tt without
mismatch, run alone, took 59 s of CPU time).

5. Energy ledger
================

The energy testbench prints the share of each supply in every write. The
figures below are from the sign-off run of commit a632ae2 at tt, with the code
that the search picked there (1), in fJ per column and write. The generator,
WEN and replica columns are a sixteenth of their supplies' charge times VDD.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 12 12 12 12

   * - Write
     - Column
     - Generator
     - WEN
     - Replica
     - Total
     - Saving
   * - Flip
     - 78.4
     - 30.8
     - 4.5
     - 1.2
     - 114.8
     - 12.8%
   * - Non-flip
     - 5.7
     - 30.6
     - 4.6
     - 1.2
     - 42.1
     - 67.2%
   * - Reference, flip
     - 95.2
     - 30.7
     - 4.6
     - 1.2
     - 131.6
     -
   * - Reference, non-flip
     - 91.7
     - 30.7
     - 4.6
     - 1.2
     - 128.2
     -

At ff, sf and fs the savings are 12.9 to 13.3% (flip) and 66.7 to 67.1%
(non-flip). At ss the flip write at code 7 runs into the next cycle, so each
cycle's window takes part of its neighbour's write and the printed shares are
not those of one write. Against the first cut's ledger, WEN and the replica
add 5.7 fJ to both modes, which moved the flip saving from 13.7% to 12.8% at
tt. In the flip write the column draws 16.8 fJ less than in the reference,
against about 27 fJ of bitline charge that sharing saves (half of C VDD
squared for a 37 fF bitline), so about 10 fJ goes to the release, the switch
and its driver. The supplies that serve every column add 36.5 fJ to each
write in both modes, most of it the window generator.

5.1 Rework attempts
-------------------

The column, the generator and the nets between them were reworked in the
steps below (sections 2.19 to 2.22). Each line is one signoff sim run of the
energy testbench at tt without mismatch on the working tree of that step,
with the code that its search picked, in fJ per column and write.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 12 14

   * - Attempt
     - Flip
     - Non-flip
     - Reference flip
     - Code
     - Flip saving
     - Non-flip saving
   * - 1, first cut (sign-off run of commit a632ae2)
     - 114.8
     - 42.1
     - 131.6
     - 1
     - 12.8%
     - 67.2%
   * - 2, column without HOLD, release by a shared header and footer
     - 95.0
     - 31.2
     - 105.3
     - 6
     - 9.8%
     - 70.3%
   * - 3, generator drivers sized to their new loads, column loads measured
     - 92.1
     - 28.4
     - 102.5
     - 6
     - 10.1%
     - 72.2%
   * - 4, 2 um switch and early write enable, for the ss write budget
     - 101.2
     - 30.6
     - 107.1
     - 1
     - 5.5%
     - 71.3%
   * - 5, generator without its lead chain (section 2.26, not built)
     - 100.0
     - 29.6
     - 106.0
     - 5
     - 5.6%
     - 72.0%

In attempt 2 the column's flip write fell from 78.4 to 66.4 fJ and its
conventional write from 95.2 to 76.8 fJ, so both modes got cheaper by about
the same amount and the saving fell. In attempt 3 the generator's share fell
from 23.0 to 18.5 fJ and WEN's rose from 4.5 to 6.2 fJ, with the larger
column input on WEN. Attempt 4 adds about 7 fJ to the flip write, the gates
of the 2 um switch and its NOR, and 2.4 fJ to the conventional one through
the switch's drains on the bitlines, and the WEN driver, widened to 6 um for
the hold time of D (section 2.20), takes 8.3 fJ of each write in both modes
against 6.2. In attempt 5, which is not built (section 2.26), the generator's
share of a flip write fell from 18.7 to 17.6 fJ with the six lead stages
gone. At ss the same testbench gave 70.6% non-flip saving and a flip
write no cheaper than the conventional one (-6.2%, before the WEN driver was
widened), since the sharing logic there costs about as much as the half of
C VDD squared that sharing saves.

The saving is bounded by the bitline charge alone. A flip write differs from
the conventional one only in the column, by half of C VDD squared (26.6 fJ
for 37 fF at 1.2 V) less the logic that only sharing toggles (the release,
the header and footer gates, the switch and its NOR). Against a reference
write of 107 fJ, 25% needs a difference of 27 fJ, so the sharing logic
would have to cost no more than the conventional write's, while the 2 um
switch's gates alone take about 7 fJ. Even with no shared supplies
(generator, WEN and replica together 28 fJ of each write) the column alone
would need its sharing logic within 7 fJ of the conventional logic. The
flip_saving row and the 35% stretch row therefore stay in signoff/pending
after these attempts, with this analysis. The only way left within this
architecture is a much smaller shared share and a release that needs no
extra gate toggling beyond the switch, which the ss write budget does not
allow at this bitline capacitance.

5.2 Lean column ledger
----------------------

The lean column of the plan (data latch, XOR, footed capture on SHR, switch,
keeper, driver on DWEN, conventional precharge) replaced the first column.
The energy testbench measures each write over its own three cycles (section
2.35) and prints the column's two supplies (bitline devices, logic) and a
sixteenth of each shared one. To set the shares against the plan's budget at
ss, a scratch copy of the testbench, on the working tree between commits c17aa9a
and c7f05c3 (before the generator's DWEN path and the driver's pull-downs were
resized), at the code that the search picked (5)
gave each part of the column and of the generator a supply of its own. The
table below gives that run's shares at ss (1.08 V, 0 C) in fJ a column and
write, beside the plan's budget at ss.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 14 14

   * - Share at ss, fJ
     - Reference
     - Flip
     - Non-flip
     - Budget, reference
     - Budget, flip
   * - Bitline: precharge and driver pull-ups
     - 45.1
     - 26.6
     - 0.4
     - 49
     - 27
   * - Keeper
     - -0.3
     - 2.8
     - 0.1
     - 0
     - 1.8
   * - Flip capture, switch gates and their inverter
     - 0
     - 8.1
     - 0
     - 0
     - 5
   * - Driver enable inverter (DWEN's pins are in DWEN's share)
     - 2.3
     - 2.8
     - 3.0
     - 3
     - 3
   * - Data latch, D inverter and driver inputs, on a change of D
     - 9.5
     - 9.2
     - 0
     - 2.5 (with the clock net)
     - 2.5
   * - Sixteenth of DOPEN, the latches' clock net
     - 2.4
     - 2.4
     - 2.4
     - (above)
     - (above)
   * - Sixteenth of SHR
     - 3.1
     - 3.1
     - 3.1
     - 3
     - 3
   * - Sixteenth of DWEN
     - 5.3
     - 5.3
     - 5.3
     - 3.5
     - 3.5
   * - Sixteenth of WPREB, the precharge net
     - 2.6
     - 0
     - 0
     - 4.4
     - 0
   * - Sixteenth of the generator's own nodes
     - 7.9
     - 7.9
     - 7.9
     - 2.5
     - 2.5
   * - Sixteenth of the replica
     - 1.0
     - 1.1
     - 1.0
     - 1.2
     - 1.2
   * - Total
     - 78.8
     - 69.0
     - 23.0
     - 71.1
     - 52.0
   * - Saving
     -
     - 12.5%
     - 66.5%
     -
     - 26.9%

The same split at tt gave 99.7 fJ for the reference and 86.6 fJ for the flip
(13.1%). Against the budget, the flip write loses 4.1 fJ in the sharing logic
and the keeper, the generator and DWEN take 7.2 fJ more in both modes, and a
change of D, which the budget counted at 2.5 fJ with its clock net, takes
9.2 to 9.5 fJ in both flips: the driver's four input gates, the XOR's gates
and the latch's own ratioed flip, whose long pull-up fights the pull-down
stack until the other side has risen. The bitline saving itself, 18.5 fJ
from 45.1 fJ of reference charge, is near the budget's 22 fJ.

5.3 Lean column attempts
------------------------

Each line below is the energy testbench at tt without mismatch (signoff sim)
on the working tree of that step, with the code that its search picked. The
ledger changed between the steps, as the line says.

.. list-table::
   :header-rows: 1
   :widths: 44 8 12 12 12 12

   * - Attempt
     - Code
     - Flip, fJ
     - Reference flip, fJ
     - Flip saving
     - Non-flip saving
   * - 1, the plan's column: shared header and footer, transmission-gate
       XOR, keeper always on, 1 um switch, VREF at VDD/2 + 40 mV; one-cycle
       ledger without the data change
     - 6
     - 71.5
     - 85.2
     - 16.0%
     - 72.4%
   * - 2, keeper cut off by the capture node, the switch gate and DWEN,
       long XOR PMOS, 1.2 um switch and VREF at VDD/2 + 60 mV; the data
       change measured apart and added to both flips
     - 5
     - 78.8
     - 89.2
     - 11.7%
     - 67.3%
   * - 3, a tristate on each bitline, WDONEB ending DWEN, DOPEN gate
       1.2 um; three-cycle ledger (section 2.35)
     - 5
     - 86.5
     - 99.4
     - 13.1%
     - 66.7%

At ss the third attempt gave 12.2% on a flip and 66.4% on a non-flip, and the
first two could not be measured there: at code 7 the first one's write ran
into the next cycle, and the second one's ledger of one cycle took the end of
the conventional write into the next cycle. Attempt 1 looks best only because
its ledger left out the data change. Its shared header and footer moved the
held bitlines by 150 mV on each change of D (section 2.31), and without the
data change the third attempt's ledger gives a flip saving of about 14% at
tt.

A flip write differs from the conventional one only in the column: at ss the
reference's 45 fJ of bitline charge against the flip's 27 fJ, less 8 fJ of
sharing logic and 3 fJ of keeper, plus the 2.6 fJ that WPREB toggles only
conventionally, a difference of about 9.8 fJ. 25% of the reference's 78.8 fJ is
19.7 fJ, so the sharing logic would have to cost about nothing even if the
bitline saved the whole half of C VDD squared (22 fJ at ss). The shared
shares (SHR, DWEN, DOPEN, the generator and the replica, 19.8 fJ at ss)
move the saving by only 0.2 points a femtojoule. The flip_saving row and the
35% stretch row therefore stay in signoff/pending with these figures, after
the three attempts above.

6. Corner crossings
===================

`make crossings` runs the shortest testbench of each block once, without
mismatch, at the crossings that the specification's ranges allow, and
writes its table to build/crossings. The corners are in
benches/crossings.toml, outside signoff/, because the passive corners can't
be set for one run of signoff sim. The table below is from one run of the
target on commit d3a9160 with the crossings files added (27 CPU-minutes).

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 13 13 13

   * - Figure
     - ss, 85 C
     - ff, 1.08 V, 85 C
     - sf, 85 C
     - fs, 0 C
     - ss, bcs passives
     - ff, wcs passives
   * - Trim write rows
     - met
     - met
     - met
     - met
     - met
     - met
   * - Comparator offset, no mismatch (mV)
     - 5.97
     - -1.02
     - 1.97
     - 0.81
     - 7.14
     - -0.73
   * - Comparator decision (ns)
     - 1.37
     - 0.75
     - 1.04
     - 0.64
     - 1.53
     - 0.51
   * - Hold leakage per bit (nA)
     - 0.02
     - 1.73
     - 0.12
     - 0.04
     - not run
     - not run
   * - Leg bias settling (ms)
     - 0.059
     - 0.0007
     - 0.0024
     - 0.23
     - 2.67
     - 0.0004
   * - First kept write cycle
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The trim write testbench covers the control block, the generator, a write
column and the replica with its comparator, the offset testbench the
comparator, the leakage testbench the bitcell and the power-up testbench the
leg bias with its MIM decoupling. The decoder and the read column are
covered only by the pattern and power testbenches (6 to 16 minutes a run),
which the target does not run. The only miss is hold leakage at ff, 1.08 V
and 85 C, 1.73 nA against the 1 nA stretch figure, below the 1.95 nA at ff
and 1.32 V. The slowest bias start-up is ss with bcs passives, 2.67 ms,
inside the 4 ms wait of the power-up sequence. At fs and 0 C the bias settles
7 mV below 5/9 VDD.

7. Idle current in conventional mode
====================================

With column 0 idle in conventional mode, both bitlines precharged high and
no clock edge, its own supply delivers 12.6 nA at tt, averaged over 2 ns
starting 1.4 ns after the last CLK falling edge (energy testbench, figure
idle_conventional_na, signoff sim at tt without mismatch on the working
tree of commit d3a9160 with the testbench change). An XOR that shorted D to
its complement through the bitlines would draw tens of microamperes, so the
figure is leakage. It still falls by about 10% a nanosecond in that window,
so it is an upper value at tt rather than a settled one.
