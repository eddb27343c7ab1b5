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

The table below gives the figures of the macro with the lean write column, from the whole
sign-off run of commit 90c509d (`.ci/run` in a clean clone with an empty HOME, five corners,
30 mismatch samples for the sampled rows, 54 minutes of wall time). The macro's rows run on
the schematic. The core gap comes from `signoff run signoff/hoycs_core.toml` on commit
e30075f, which drew the column, on the extracted core alone. Each trimmed figure is at the
code that the testbench's own search picked at that corner. What is not met is listed in
`signoff/pending` with its reason.

| Figure | Value | Limit |
|---|---|---|
| Bit errors, 200 MHz pattern | 0 of 320 at every corner on the schematic; fails at ss on the drawn core, so open | 0 |
| Non-flip write energy saving | 62.8 to 63.0% at tt, ss and sf, 61.4% at fs, 59.8% at ff | at least 60% |
| Flip write energy saving | 11.0% at tt, 13.0% at ss, 7.3% at ff | at least 25% |
| Residual at window end, mean + 3 sigma, 30 samples | at most 86.2 mV (ss) | at most 100 mV |
| Gap, switch off to DWEN, mean - 3 sigma, 30 samples | at least 114.6 ps (ff) | at least 30 ps |
| Gap on the extracted core alone, mean - 3 sigma, 30 samples | at least 111.6 ps (ff) | at least 30 ps |
| Trim write rows (PASS cleared, CSEN-independent) | met at every corner | own rows |
| Held bitlines after a 5 us idle and a change of D, ff | 90.5 mV below VDD, 9.2 mV above VSS | own rows, 100 mV |
| Average power, 200 MHz, tt | 0.402 mW on the schematic; above the limit on the drawn core, so open | at most 0.6 mW |
| Hold leakage per bit, ff 1.32 V 85 C | 1.95 nA | 1 nA (stretch) |
| Window over switch time constant, worst change from 27 C | 15.9% (ff) to 80.7% (ss) | at most 15% |
| Residual at 0 C and 85 C with the code found at tt 27 C | 25.4 mV | at most 100 mV |

The comparator's offset and the power-up row at ss gave no figure on the lean column (see
`signoff/pending`). The core, that is the window generator with its delay stages and the
lean write column, is drawn and passes DRC and LVS, but the column's wiring (41.2 fF) is
above the 15 fF planned. On the drawn core the macro fails two rows that it meets on the
schematic: with the drawn generator a write at ss ends after the next CLK rising edge, so the
200 MHz pattern fails at ss, and at tt its average power is above 0.6 mW. Both stand open
under `macro_drawn_core` in `signoff/pending`.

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
