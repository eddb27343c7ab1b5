# HOYCS

HOYCS is the write path and periphery of a 16-word by 16-bit register file with one write
port and one read port, for IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V and 0 to 85 C.
Its main figure is write energy. A weak keeper in each column holds its write bitlines at the
last data written to that column. A pass-transistor XOR compares the new bit with them: a
non-flip column does nothing on its bitlines, and a flip column's footed capture node falls on
the shared window pulse SHR and opens a transmission gate between WBL and WBLB for the trimmed
window, before DWEN enables every column's driver and the driver takes the new value from
mid-rail. The window comes from current-starved delay stages trimmed by TRIM[2:0], and a
StrongARM comparator on a replica column finds the code in production. The technique follows
the slides "Charge-Sharing Write for Register Files", sections "Conditional Charge-Sharing
Architecture", "CS Period Generator" and "Charge-Sharing Switch".

```
            CLK WE WA D RA           TRIM[2:0]          RD TRIM_EN VREF
                 |                       |                    |
          +------v------+   WACT  +------v------+      +------v------+
          |  hoycs_ctrl |-------->|  hoycs_pgen |----->|hoycs_replica|--> PASS
          +--+---+---+--+  WDONEB | delay stages| SHR  | wrcol + SA  |
             |   |   |<-----------+------+------+ DWEN +-------------+
        WWLEN| REN| DOPEN WPREB          | SHR DWEN
      +------v--+ +v-------+ |    +------v------+
      | decoder | | decoder| +--->| hoycs_wrcol |  x16: data latch, XOR, capture,
      +----+----+ +---+----+      +------+------+       switch, keeper, drivers
           | WWL      | RWL              | WBL WBLB
      +----v----------v------------------v------+
      |  hoycs_array: 16 x 16 8T cells           |
      +---------------------+--------------------+
                            | RBL
                     +------v------+
                     | hoycs_rdcol |  x16: precharge, keeper, sense, latch --> Q
                     +-------------+
```

## Results

The table below gives the figures of the macro from the whole sign-off run of commit 85eb429
(`.ci/run` in a clean clone, five corners, 30 mismatch samples for the sampled rows, 55
minutes of wall time). The macro's rows come from the schematic and the core gap from the
extracted core. Each trimmed figure is at the code that the testbench's own search picked at
that corner. What is not met is listed in `signoff/pending` with its reason.

| Figure | Value | Limit |
|---|---|---|
| Bit errors, 200 MHz pattern | 0 of 320 at every corner | 0 |
| Non-flip write energy saving | 70.6 to 71.4% | at least 60% |
| Flip write energy saving | 5.5% at tt, -6.2% at ss | at least 25% |
| Residual at window end, mean + 3 sigma, 30 samples | at most 70.2 mV (ss) | at most 100 mV |
| Gap, switch off to DWEN, mean - 3 sigma, 30 samples | at least 52.7 ps (ff) | at least 30 ps |
| Gap on the extracted core alone, mean - 3 sigma, 30 samples | at least 50.1 ps (ff) | at least 30 ps |
| Replica bitline move from switch off to decision, trimmed code, 30 samples | 96 to 180 mV in common, 5 to 16 mV in difference | none |
| Trim write rows (PASS cleared, CSEN-independent) | met at every corner | own rows |
| Average power, 200 MHz, tt | 0.439 mW | at most 0.6 mW |
| Hold leakage per bit, ff 1.32 V 85 C | 1.95 nA | 1 nA (stretch) |
| Trim comparator offset, mean ± 3 sigma, 30 samples | up to 36.7 mV (ss) | within ±10 mV |
| Window over switch time constant, worst change from 27 C | 17.1% to 82.2% (ss) | at most 15% |
| Residual at 0 C and 85 C with the code found at tt 27 C | 7.4 mV | at most 100 mV |

The first write after the power-up wait was kept at every corner. The run folders' time
stamps add up to about 400 run-minutes with eight runs sharing the cores, above the 240
aimed at (design notes, section 4).

The core (the window generator with its delay stages, and the write column) is drawn and
passes DRC and LVS, and `signoff/hoycs_core.toml` judges its own row, the gap from switch off
to DWEN on the extracted core alone at code 4, which the same run passed at every corner.
The macro's rows above still run on the schematic. On the drawn macro the pattern
testbench at ss read nine of twenty words wrong and the flip write saved 0.3% at tt
(design notes, section 2.28).

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind. The first runs the main job,
the write and read pattern of the whole macro at the typical corner. The second runs the
tests, which is the command that `.ci/run` calls.

```
bash .ci/setup && make pattern CORNER=tt
bash .ci/setup && make ci
```

`make ci` runs the project's own tests (`tclsh tests/all.tcl`), draws the core with Magic
(`make layout`, into `build/layout`), then runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`. `signoff/hoycs.toml` holds the macro's rows and
`signoff/hoycs_core.toml` the drawn core's (DRC, LVS, extraction and its own row, core_gap).

`make crossings` runs the shortest testbench of each block at the corner crossings that the
specification's ranges allow, outside CI, and writes its table to `build/crossings`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice,
Magic and KLayout, which it calls. It runs the
testbenches at every corner of the specification and judges each figure. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason and best figure.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block, and the level netlists (array, replica, core, macro) |
| `benches/` | ngspice testbenches, the trim search, the stimulus generator and the measurements |
| `tests/` | tests of the measurements and the stimulus generator, planted faults |
| `layout/` | the Magic Tcl script that draws the core (write column and window generator) |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | datasheet, design review and design notes |
