# HOYCS

HOYCS is the write path and periphery of a 16-word by 16-bit register file with one write
port and one read port, for IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V and 0 to 85 C.
Its main figure is write energy. Each column's write bitlines hold the last data written to
that column. A pass-transistor XOR compares the new bit with them: a non-flip column does
nothing on its bitlines, and a flip column shares charge between WBL and WBLB through a
transmission gate for a trimmed window before it drives the new value from mid-rail. The
window comes from current-starved delay stages trimmed by TRIM[2:0], and a StrongARM
comparator on a replica column finds the code in production. The technique follows the
slides "Charge-Sharing Write for Register Files", sections "Conditional Charge-Sharing
Architecture", "CS Period Generator" and "Charge-Sharing Switch".

```
            CLK WE WA D RA           TRIM[2:0]          RD TRIM_EN VREF
                 |                       |                    |
          +------v------+   WACT  +------v------+      +------v------+
          |  hoycs_ctrl |-------->|  hoycs_pgen |----->|hoycs_replica|--> PASS
          +--+-------+--+   CK    | delay stages|IWEN  | wrcol + SA  |
             |       |            +------+------+DWEN  +-------------+
        WWLEN|    REN|                   | IWEN DWEN
      +------v--+ +--v------+     +------v------+
      | decoder | | decoder |     | hoycs_wrcol |  x16: latches, XOR, driver, switch
      +----+----+ +----+----+     +------+------+
           | WWL       | RWL             | WBL WBLB
      +----v-----------v-----------------v------+
      |  hoycs_array: 16 x 16 8T cells           |
      +---------------------+--------------------+
                            | RBL
                     +------v------+
                     | hoycs_rdcol |  x16: precharge, keeper, sense, latch --> Q
                     +-------------+
```

## Results

The table below gives the figures of the macro after the column rework of the design notes
(sections 2.19 to 2.22). All come from the schematic, since no block is drawn yet. They are
from `signoff sim` runs of single testbenches without mismatch on the working tree of the
rework, as named in the last column, before the whole sign-off run of its commit; each
trimmed figure is at the code that the testbench's own search picked at that corner. What is
not met is listed in `signoff/pending` with its reason.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Bit errors, 200 MHz pattern | 0 of 320 at tt, ss and sf | 0 | pattern at tt, ss and sf |
| Non-flip write energy saving | 71.3% at tt, 70.6% at ss | at least 60% | energy at tt, attempt 4 of the design notes, section 5.1; energy at ss |
| Flip write energy saving | 5.5% at tt, -6.2% at ss | at least 25% | same runs |
| Write energy per column, flip and non-flip | 101.2 and 30.6 fJ at tt (first cut 114.8 and 42.1) | none | energy at tt |
| WDONE after CLK rising, ss | 3.49 ns at code 4 | at most 4.3 ns (plan) | window at ss |
| Trim comparator offset, mean ± 3 sigma, 30 samples | +31.9 and -24.5 mV at tt, +36.7 and -13.7 mV at ss | within ±10 mV | offset at tt and ss |
| Window over switch time constant, worst change from 27 C | 36% at tt, 92% at ss, 21% at ff | at most 15% | tracking at tt, ss and ff |

The last whole sign-off run on a commit before the rework (commit 67846cb) met the residual,
the gap, the trim write rows, power (0.476 mW at tt) and bit_errors_tt; its other figures are
in the design notes. The search now picks code 1 at tt and ff, where code 0 passes as well,
and code 4 at ss.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind. The first runs the main job,
the write and read pattern of the whole macro at the typical corner. The second runs the
tests, which is the command that `.ci/run` calls.

```
bash .ci/setup && make pattern CORNER=tt
bash .ci/setup && make ci
```

`make ci` runs the project's own tests (`tclsh tests/all.tcl`), then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine. It runs the
testbenches at every corner of the specification and judges each figure. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block, and the level netlists (array, replica, core, macro) |
| `benches/` | ngspice testbenches, the trim search, the stimulus generator and the measurements |
| `tests/` | tests of the measurements and the stimulus generator, planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review and design notes |
