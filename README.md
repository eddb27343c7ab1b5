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

The table below gives the figures of the first cut. All come from the schematic, since no
block is drawn yet, and from the sign-off run of commit a16d0d6 (`signoff run
signoff/hoycs.toml`, five corners) unless the row says otherwise. What is not met is listed in
`signoff/pending` with its reason.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Bit errors, 200 MHz pattern, tt | 0 of 320 | 0 | sign-off run, pattern at tt |
| Bit errors, other corners | 0 at ff and fs, 183 at ss, 105 at sf | 0 | sign-off run, pattern |
| Non-flip write energy saving | 70.1% at tt, 69.7 to 70.1% at ff, sf, fs, -92% at ss | at least 60% | sign-off run, energy |
| Flip write energy saving | 13.7% at tt, 11.5 to 14.0% at ff, sf, fs | at least 25% | sign-off run, energy |
| Residual at window end, tt, 30 samples | 0.4 to 6 mV (code 7) | at most 100 mV | sign-off run, window at tt |
| Gap, switch off to DWEN, tt, 30 samples | 72 to 93 ps | at least 30 ps | sign-off run, window at tt |
| Average power, 200 MHz, tt | 0.480 mW | at most 0.6 mW | `signoff sim signoff/hoycs.toml power --corner tt` on commit bebf483 |
| Hold leakage per bit, ff 1.32 V 85 C | 1.95 nA | 1 nA (stretch) | sign-off run, leakage at ff |

The trim search fails at every code at tt and falls back to code 7 (see the design notes), so
the window figures above are for code 7.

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
