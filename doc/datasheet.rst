================
HOYCS datasheet
================

1. Description
==============

HOYCS is the write path and periphery of a 16-word by 16-bit register file with one write
port and one read port, for IHP SG13G2 with sg13_lv devices, 1.08 to 1.32 V and 0 to 85 C.
The array is built of 8T cells, so reads never touch the write bitlines. Between writes
each column's driver holds WBL and WBLB at full swing with the last data written to the
column. A write compares the new bit with that held value in a pass-transistor XOR. A
non-flip column draws no bitline charge. A flip column releases its driver, shares charge
between WBL and WBLB through a transmission gate for a trimmed window, and drives the new
value from mid-rail when the delayed write enable (DWEN) arrives. The technique follows the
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
     - Read data, valid from 0.7 ns after CLK falling to the next falling edge
   * - CSEN
     - in
     - 1 for charge sharing, 0 for the conventional mode; changed only after a cycle
       with WE low
   * - TRIM[2:0]
     - in
     - Window code (fused value, or the search during test); 4 when untrimmed
   * - TRIM_EN, RD
     - in
     - Replica write enable and data, from the trim search
   * - VREF
     - in
     - Trim reference, VDD/2 + 40 mV
   * - PASS
     - out
     - Comparator decision, held until the next replica write
   * - VDD, VSS
     - supply
     - One supply

3. Operation
============

3.1 Write
---------

A write starts at CLK rising when WE (or TRIM_EN) is high. The input latches close two gates
after the edge and stay closed until the self-timed end of the write, so WE, WA and D need a
hold time of 0.5 ns and may change after it. WACT starts the window generator. A flip
column's driver lets go of its bitlines, and the switch opens once both pull-up gates have
turned off. IWEN, from the trimmed stages, closes the switch, and DWEN, two gates later,
re-enables the driver with the new data and raises the write wordline. WDONE ends the write
a fixed delay after DWEN. The conventional precharge restarts only after the wordline has
fallen.

3.2 Read
--------

The read runs while CLK is low. The read address is latched at CLK falling, RBL is released
and the read decoder raises one read wordline. The selected cell discharges RBL when it holds
0, a skewed inverter senses it, and an output latch closes at the next CLK rising edge,
before the RBL precharge restarts.

3.3 Trim
--------

The window is trimmed on a replica column that writes 1 and then 0 with TRIM_EN high and
the array's wordlines off. The comparator, clocked by the replica's own switch gate falling,
sets PASS when the replica's WBL is below VREF. The search steps the code up from 0 and takes
the first passing code plus one.

4. Timing
=========

The timing figures below come from the schematic at tt, 1.2 V and 27 C, and name the run
that gave them.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Value
     - Run
   * - Write input hold after CLK rising
     - 0.5 ns
     - pattern testbench, which changes the inputs then
   * - Read data valid after CLK falling, tt
     - within 0.7 ns (no bit error)
     - sign-off run of commit a16d0d6, pattern
   * - Read data valid after CLK falling, ss 1.08 V 0 C
     - 0.96 to 1.06 ns
     - same run, pattern waveforms at ss
   * - Gap, switch off to DWEN, code 7
     - 72 to 93 ps over 30 samples
     - same run, window at tt

5. Figures
==========

The figures of the specification's rows are listed below, from the sign-off run of commit
0f51fd6 on the schematic. The trim search of that run failed at every code at tt, so the
trimmed figures are for code 7 and the untrimmed ones for code 4.

.. list-table::
   :header-rows: 1
   :widths: 34 30 16 20

   * - Row
     - Value
     - Limit
     - State
   * - Bit errors, tt
     - 0
     - 0
     - met
   * - Bit errors, every corner
     - 183 at ss, 105 at sf, 0 elsewhere
     - 0
     - open
   * - Non-flip saving
     - 70.1% at tt, -92% at ss
     - at least 60%
     - open at ss
   * - Flip saving
     - 13.7% at tt
     - at least 25%
     - open
   * - Flip saving, code 4
     - 13.9% at tt
     - at least 25%
     - stretch
   * - Hold leakage per bit, ff
     - 1.95 nA
     - 1 nA
     - stretch

   * - Residual at window end, tt
     - 0.4 to 6 mV over 30 samples (code 7)
     - at most 100 mV
     - met at tt and ff, open at ss and sf
   * - Gap, switch off to DWEN, tt
     - 72 to 93 ps over 30 samples
     - at least 30 ps
     - met at tt and ff, open at ss and sf
   * - Average power, tt
     - 0.480 mW over eight random cycles (power testbench run alone on commit bebf483)
     - at most 0.6 mW
     - met
