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

The timing figures below are measured at the typical corner on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Value
     - Run
   * - Write input hold after CLK rising
     - 0.5 ns (stimulus)
     - pattern
   * - Gap, switch off to DWEN
     - see section 5
     - window

5. Figures
==========

Section 5 is filled from the runs named in each row.
