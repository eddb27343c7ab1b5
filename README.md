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
        WWLEN|    REN|                   | IWEN DWEN HOLD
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

The table below gives the figures of the macro as it stands. All come from the schematic,
since no block is drawn yet, and from the sign-off run named in the last column (`signoff
run signoff/hoycs.toml`, five corners, 30 mismatch samples for the window rows). Each
trimmed figure is at the code that the testbench's own search picked at that corner. What
is not met is listed in `signoff/pending` with its reason.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Bit errors, 200 MHz pattern, tt | 0 of 320 | 0 | sign-off run of commit 67846cb, pattern at tt |
| Bit errors, other corners | 0 at ff and fs, 197 at ss, 137 at sf | 0 | sign-off run of commit 67846cb, pattern |
| Non-flip write energy saving | 67.3% at tt, 66.7 to 67.1% at ff, sf and fs, -72.6% at ss | at least 60% | sign-off run of commit 67846cb, energy |
| Flip write energy saving | 12.9% at tt, 12.9 to 13.3% at ff, sf and fs (47% at ss, see `signoff/pending`) | at least 25% | sign-off run of commit 67846cb, energy |
| Residual at window end, mean + 3 sigma, 30 samples | 77 mV at tt, 92 at ss, 2.3 at ff, 91 at sf, 14 at fs (29 samples) | at most 100 mV | sign-off run of commit 67846cb, window |
| Gap, switch off to DWEN, mean - 3 sigma, 30 samples | 64 ps at tt, 90 at ss, 49 at ff, 71 at sf, 62 at fs (29 samples) | at least 30 ps | sign-off run of commit 67846cb, window |
| Trim write: PASS cleared when unclocked, decision independent of CSEN | met at every corner | own rows | sign-off run of commit 67846cb, trimwrite |
| Average power, 200 MHz, tt | 0.476 mW | at most 0.6 mW | sign-off run of commit 67846cb, power at tt |
| Hold leakage per bit, ff 1.32 V 85 C | 1.95 nA | 1 nA (stretch) | sign-off run of commit 67846cb, leakage at ff |

One window run at fs (sample 12) of that run stopped in the supply ramp with a time step too
small, so the fs figures are over 29 samples; the search step was then shortened (design
notes, section 2.17).

The trim comparator decides on WBL - WBLB against VREF - VDD/2, so its search now passes at
a residual near 40 mV. In that run it picked codes 1 to 6 at tt, 1 or 2 at ff and fs, 2 to 6
at sf and 5 to 7 at ss, where it found no passing code in 5 of 30 samples and fell back to
code 7.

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
