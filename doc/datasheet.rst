================
HOYCS datasheet
================

1. Description
==============

HOYCS is the write path and periphery of a 16-word by 16-bit register file with one write
port and one read port, for IHP SG13G2 with sg13_lv devices, 1.08 to 1.32 V and 0 to 85 C.
The array is built of 8T cells, so reads never touch the write bitlines. Between writes a
weak keeper in each column holds WBL and WBLB at full swing with the last data written to
the column. A write compares the new bit with that held value in a pass-transistor XOR. A
non-flip column draws no bitline charge. In a flip column a footed capture node falls on the
window pulse SHR, which reaches every column, and opens a transmission gate between WBL and
WBLB for the trimmed window. The delayed write enable (DWEN) then enables the drivers of
every column, and a flip column's driver takes the new value from mid-rail. The technique follows the
slides "Charge-Sharing Write for Register Files", sections "Conditional Charge-Sharing
Architecture", "CS Period Generator" and "Charge-Sharing Switch".

A conventional mode (CSEN low) disables the detector and the switch, precharges both
bitlines between writes and pulls one low on every write. It is the reference of every
energy saving in section 5 and the fallback when trimming fails.

2. Pins
=======

The macro's pins are listed below. Write inputs are captured at CLK rising and RA at CLK
falling.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Pin
     - Dir
     - Function
   * - CLK
     - in
     - Write from the rising edge, read while low
   * - WE, WA[3:0], D[15:0]
     - in
     - Write enable, address and data
   * - RA[3:0]
     - in
     - Read address, read every cycle
   * - Q[15:0]
     - out
     - Read data, valid from 1.2 ns after CLK falling to the next falling edge,
       with 10 fF on each Q
   * - CSEN
     - in
     - 1 for charge sharing, 0 for the conventional mode; changed only after a cycle
       with WE low
   * - TRIM[2:0]
     - in
     - Window code (fused value, or the search during test); 4 when untrimmed
   * - TRIM_EN, RD
     - in
     - Replica write enable and data, from the trim search; TRIM_EN also runs
       the comparator's threshold divider
   * - VREF
     - in
     - Trim reference; the threshold is VREF - VDD/2, 60 mV by default
   * - PASS
     - out
     - Comparator decision, cleared at the start of every replica write and
       valid from the decision to the next replica write
   * - VDD, VSS
     - supply
     - One supply

3. Operation
============

3.1 Write
---------

A write starts at CLK rising when WE (or TRIM_EN) is high. The input latches close two gates
after the edge and stay closed until DWEN has fallen, and DOPEN, one gate later, closes each
column's data latch for as long, so WE, WA and D need a hold time of 0.8 ns and may change
after it. WACT starts the window generator, which raises SHR in every column. In a flip
column the XOR's output discharges the capture node, which opens the switch, until IWEN from
the trimmed stages ends SHR and the capture node's precharge closes it again. DWEN, timed
from a dummy capture node at the far end of SHR, enables the tristate drivers of every
column with the latched data and raises the write wordline. WDONEB ends DWEN a fixed delay
later and resets the control block. In conventional mode the capture node and the keeper's
lower half are off, WPREB precharges both bitlines between writes, releases them with DOPEN
and restarts two gates after DOPEN reopens, once the wordline has fallen.

3.2 Read
--------

The read runs while CLK is low. The read address is latched at CLK falling, RBL is released
and the read decoder raises one read wordline. The selected cell discharges RBL when it holds
0, a skewed inverter senses it, and an output latch closes at the next CLK rising edge,
before the RBL precharge restarts.

A read of the row that the same cycle writes is not supported and returns undefined data:
at ss the write wordline rises after CLK falling, while the read runs. A read returns the
word written in an earlier cycle.

3.3 Trim
--------

The window is trimmed on a replica column, a write column with 16 cells whose wordlines stay
off, always in sharing mode whatever CSEN is: its CSEN pin is tied high and its precharge
off, so a trim write shares from full swing in either mode. A write with TRIM_EN high writes RD to the
replica and leaves the array's wordlines off. For each code the search writes 1, leaves one
cycle without a replica write, writes 0 and reads PASS after the write of 0. It steps the
code up from 0 and takes the first passing code plus one.

The comparator is armed when the replica's switch opens and is clocked when it closes. It
samples VREF and a divider midpoint at VDD/2 on capacitors matched to the bitlines at the
start of the window, and sets PASS when WBL - WBLB is below VREF - VDD/2. PASS is cleared
from the start of every replica write to its window end, so a write whose switch never
opened, or whose comparator never decided, reads as a fail. The replica's driver stays
released until the comparator has decided. The divider draws about 30 uA at 1.2 V while
TRIM_EN or a replica write is active.

3.4 Power-up
------------

The macro has no reset. Once VDD is within its operating range, WE and TRIM_EN must be held
low for at least 4 ms before the first write. That is the time the leg bias of the window
generator takes at ss, 1.08 V, 0 C, after a 1 us supply ramp, to come within a tenth of a
trim step of its settled value (3.1 ms), rounded up. It takes 50 us at sf, 32 us at tt,
7.6 us at fs and 0.33 us at ff. After that wait the first write is kept at every corner, so
no further cycles with WE low are needed. The figures are from signoff sim runs of the
power-up testbench at each corner on the first column, without mismatch. On the lean column
the bias divider is unchanged, but in the sign-off run of commit 90c509d the power-up
testbench's last write at ss was not kept, so the power-up sequence at ss is open.

4. Timing
=========

The timing figures below come from the schematic generator and columns, and each names
the run that gave it. With the drawn generator a write at ss ends after the next CLK rising
edge (design notes, section 2.39). The ss rows are at code 5, the code that the search picks there. The two
setup rows are the setup that the testbenches apply; no shorter setup has been run.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Value
     - Run
   * - Write input hold after CLK rising
     - 0.8 ns
     - pattern testbench, which changes the inputs then
   * - WE, WA and D setup before CLK rising
     - 4.2 ns
     - pattern testbench, which changes the inputs 0.8 ns after the edge before
   * - RA setup before CLK falling
     - 4.5 ns
     - pattern testbench, which changes RA 0.5 ns after the falling edge before
   * - Read data valid after CLK falling, every corner, 10 fF on each Q
     - 1.2 ns
     - pattern testbench, which samples Q from then to the next CLK falling
   * - SHR at the columns after CLK rising, ss 1.08 V 0 C
     - 0.74 ns
     - scratch run of the window testbench at ss on the final schematic
   * - DWEN after CLK rising, ss 1.08 V 0 C
     - 3.28 ns
     - same run
   * - DWEN falling after CLK rising, ss 1.08 V 0 C
     - 3.94 ns
     - same run
   * - Data latches open again after CLK rising, ss 1.08 V 0 C
     - 4.34 ns
     - same run

5. Figures
==========

The figures of the specification's rows are listed below, from the sign-off run of commit
90c509d on the schematic, except the core's gap, which is from `signoff run
signoff/hoycs_core.toml` on commit e30075f on the extracted core. Each trimmed figure is at
the code that the testbench's search picked at that corner. The state of the bit-error and
power rows on the drawn core comes from runs of the whole macro on its drawn cells made
outside the sign-off, which the design notes, section 2.39, describe; it has no figure here.

.. list-table:: Sign-off run of commit 90c509d
   :header-rows: 1
   :widths: 34 30 16 20

   * - Row
     - Value
     - Limit
     - State
   * - Bit errors, every corner
     - 0 at every corner on the schematic; fails at ss on the drawn core
     - 0
     - open on the drawn core
   * - Non-flip saving
     - 62.8 to 63.0% at tt, ss and sf, 61.4% at fs, 59.8% at ff
     - at least 60%
     - open at ff
   * - Flip saving
     - 11.0% at tt, 13.0% at ss, 10.3% at sf, 10.6% at fs, 7.3% at ff
     - at least 25%
     - open
   * - Residual at window end, mean + 3 sigma
     - at most 86.2 mV (ss)
     - at most 100 mV
     - met
   * - Gap, switch off to DWEN, mean - 3 sigma
     - at least 114.6 ps (ff)
     - at least 30 ps
     - met
   * - Gap on the extracted core alone, mean - 3 sigma
     - at least 111.6 ps (ff)
     - at least 30 ps
     - met
   * - Average power, tt
     - 0.402 mW on the schematic; above the limit on the drawn core
     - at most 0.6 mW
     - open on the drawn core
   * - Hold leakage per bit, ff
     - 1.95 nA
     - 1 nA
     - stretch
   * - Comparator offset, mean ± 3 sigma
     - no figure at ss (4 of 30 samples undecided)
     - within ±10 mV
     - open
   * - Window tracking over 0 to 85 C
     - 15.9 to 80.7%
     - at most 15%
     - open

6. Layout
=========

The window generator with its two delay stages and the write column are drawn by
layout/hoycs_core.tcl in Magic, with the PDK's device generators, and are judged against
their schematics by the PDK's KLayout DRC deck and LVS in signoff/hoycs_core.toml. The
macro's rows still run on the schematic. The cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24

   * - Cell
     - Size
     - Area
   * - hoycs_wrcol
     - 5.00 x 27.93 um
     - 140 um2
   * - hoycs_delay
     - 37.7 x 9.85 um
     - 371 um2
   * - hoycs_pgen, with two hoycs_delay
     - 92.6 x 25.85 um
     - 2394 um2

The generator's bias divider and MIM capacitor lie at its left end, with one row of NMOS and
one of PMOS facing a Metal3 channel, and the two delay stages above it, mirrored about their
junction. The PMOS of the SHR and DWEN drivers sit in NWell islands of their own on VDDS and
VDDD. In each delay stage the eight starving legs lie in one row and one orientation between
two dummies. The write column is one tile at the array's 5 um pitch, its bitlines on its two
edges, the column-wide nets crossing it once each, and its stacks sharing diffusion. Its
wiring, 41.2 fF with WBL and WBLB at 6.40 and 6.00 fF (signoff extract), is still above the
15 fF planned.

.. image:: figures/hoycs_wrcol_layout.png
   :width: 20%

.. image:: figures/hoycs_pgen_layout.png
   :width: 100%
