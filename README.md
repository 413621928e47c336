# rhbd_sram16x16

A 256-bit (16 words x 16 bits) radiation-hardened SRAM macro for the scratchpad of an aerospace
microcontroller, designed at transistor level on IHP SG13G2 with 1.2 V sg13_lv devices (1.08 to
1.32 V, -40 to 125 C, one access per 20 ns cycle). It is built on the RHBD 12T bit cell ("Novel
Radiation-Hardened-by-Design (RHBD) 12T Memory Cell for Aerospace Applications in Nanoscale CMOS
Technology", Section II): pMOS access devices and the split storage nodes S0 and S1 let a cell
recover from a strike on any single sensitive node and from a simultaneous strike on S0 and S1.
Around the array: a static row decoder with address latches and a dummy wordline, bitline
precharge and equalizer, write drivers with data latches, StrongARM sense amps with output
latches, a 16-setting sense-enable delay, and the clock-phase control. Every block is a
hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device.

## Block diagram

```
            CLK  WE                          SES0..3 (spice/ses.sp: one setting, every corner)
             |    |                               |
          +--v----v--+  PREN, ACT, WACT, SEEN  +--v------+
          |   ctrl   |------------------------>| sedelay |---- SE ----+-------------+
          +----^-----+                         +----^----+            |             |
               | SE (closes the read wordline)      | WLDUM           |             |
 A0..3 +-------+---+        WLN0..15           +----+---+             |             |
 ----->|  rowdec   |==========================>|        |             |             |
       | (latches, |                           | array  | BL/BLN 0..15|             |
       |  predecode|                           | 16x16  |<===========>| precharge x16|
       |  drivers, |                           | cell12t|             | wdrv x16    |<-- D0..15
       |  WLDUM)   |                           | (11    |             |  (D latches)|
       +-----------+                           | tiles +|             | senseamp x16|--> Q0..15
                                               | 168)   |             |  (latches)  |
                                               +--------+             +-------------+
   VDDA: the array's cells only        VDD: the periphery        VSS
```

## Results

The table is written from signoff's `spec/table.md` of the run named in its first line. The
circuit rows come from transistors: the 2x4 tiles (the array's critical row and column, and the
strike benches' tiles) are simulated from their drawn layout, extracted with its capacitance;
every other block, and the rows marked "schematic", from the schematics. The checkerboard, read
and model rows simulate the array as the specification models it (spice/array_crit.sp: row 15
and column 15 as the 11 extracted tiles, the other 168 positions as wordline and bitline loads);
the supply row simulates all 256 cells (the 168 outside the tiles schematic with the drawn
tile's node wire), as does `make checkerboard-full` outside CI (docs/review.md, R1). The two model rows
compare the real-number model (docs/model.md) with those transistors; the controller's rows come
from its RTL and routed netlist (docs/controller.md), the spacing rows from the drawn GDS.
signoff's status words every simulated row "on the schematic", since the configuration is of kind
models and only the tile is drawn. Rows missed are on signoff/pending with their best figures and
attempts (docs/failures.md). docs/datasheet.md has the same table with each row's source. The
drawn tile's own configuration (DRC, LVS, extraction, tile_strike) is below.

<!-- results: written by scripts/readme_table.py from a signoff run; do not edit -->

Run: `signoff run signoff/sram.toml` (configuration sram, kind models; corners tt_1v20_27c, ss_1v08_125c, ff_1v32_m40c, sf_1v08_125c, fs_1v08_m40c; 50 fixed-seed mismatch samples where a row asks), commit 1ecf983, 2026-12-25 (.ci/run on a clean clone, 21:58-23:28 UTC, 90 min on 8 cores); verdict SIGNOFF OPEN (open: spec, the row on signoff/pending; faults 4 of 4 caught). Sources: the circuit rows simulate transistors, the 2x4 tiles from their drawn layout extracted with its capacitance and every other block from its schematic; the model's rows compare the real-number model with those transistors; the controller's rows come from its RTL and routed netlist, the spacing rows from the drawn GDS (docs/datasheet.md names the source of each row).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse, every word, 50 MHz, typical (transistors; the array as its critical row and column from the extracted tile, the rest as loads) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| checkerboard and inverse written and read, 50 MHz, every corner (transistors; the array as its critical row and column from the extracted tile, the rest as loads) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| read access, wordline edge to valid latch output (transistors, extracted tile) | at most 8 | 2.2049 | ns | ss_1v08_125c | 2.2049 | 2.2049 | met on the schematic |
| read access, stretch (transistors, extracted tile) | at most 5 | 2.2049 | ns | ss_1v08_125c | 2.2049 | 2.2049 | met on the schematic (stretch) |
| 70 fC on QN, both stored values, cells flipped (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| 70 fC on S0, both stored values, cells flipped (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| 70 fC on S1, both stored values, cells flipped (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| simultaneous 50 fC on S0 and S1, both stored values, cells flipped (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| a plain 6T cell on the same bench flips at the same 70 fC pulse, both stored values (transistors) | at least 2 | 2 |  | tt_1v20_27c | 2 | 2 | met on the schematic |
| hold SNM, butterfly across Q and QN with S0 and S1 free, every sample (schematic) | at least 150 | 254.43 | mV | ff_1v32_m40c temp=125 vdd=1.08 sample 4 | 254.43 | 404.14 | met on the schematic |
| writes within a 10 ns wordline pulse and reads at the chosen sense-enable setting, every sample (schematic) | at most 0 | 0 |  | ss_1v08_125c temp=-40 vdd=1.08 sample 1 | 0 | 0 | met on the schematic |
| hold retained at 0.9 V: signed hold SNM above zero in every sample, stretch (schematic) | at least 0 | 226.57 | mV | ff_1v32_m40c temp=125 vdd=0.9 sample 4 | 226.57 | 344.03 | met on the schematic (stretch) |
| average supply current over the checkerboard pattern at 50 MHz: every one of the 256 cells as transistors with its drawn wire, as many writes as reads, each write flipping its word, the start-up cycle left out (transistors) | at most 60 | 64.278 | uA | tt_1v20_27c | 64.278 | 64.278 | missed on the schematic |
| standby current of the whole macro, clock stopped, reported at fast, 1.32 V, 125 C (transistors) | no limit | 30.468 | uA | ff_1v32_m40c temp=125 vdd=1.32 | 30.468 | 30.468 | measured on the schematic (stretch) |
| failure probability: samples in which any strike of the set flipped a cell, over samples (transistors) | no limit | 0 |  | ss_1v08_125c, mean of 50 samples | 0 | 0 | measured on the schematic (stretch) |
| critical charge of QN (state 1) and Q (state 0), the lower, by bisection (transistors) | no limit | > 2000 | fC | tt_1v20_27c | > 2000 | > 2000 | measured on the schematic (stretch) |
| critical charge of S0, the lower of both stored values (transistors) | no limit | > 2000 | fC | tt_1v20_27c | > 2000 | > 2000 | measured on the schematic (stretch) |
| critical charge of S1, the lower of both stored values (transistors) | no limit | > 2000 | fC | tt_1v20_27c | > 2000 | > 2000 | measured on the schematic (stretch) |
| critical charge on each of S0 and S1 struck together (transistors) | no limit | > 2000 | fC | tt_1v20_27c | > 2000 | > 2000 | measured on the schematic (stretch) |
| critical charge of the plain 6T cell (transistors) | no limit | 10.742 | fC | tt_1v20_27c | 6.8359 | 14.648 | measured on the schematic (stretch) |
| model's read access time within 15 % of the transistors' at the same corner (model) | at most 15 | 9.9519 | % | fs_1v08_m40c | 5.8248 | 9.9519 | met on the schematic |
| full 256-bit March C- on the model with this corner's block parameters (model) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| QN's drains to S0's and S1's drains, least distance in any cell of the tile (layout) | at least 1.5 | 1.55 | um | tt_1v20_27c | 1.55 | 1.55 | met |
| self-checking bench of the March C- controller around the model (RTL) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| outputs unknown after reset, Icarus (RTL and routed netlist) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met |
| worst setup slack of the routed controller, slow and fast, 5 % derate | at least 0 | 0.1487 | ns | tt_1v20_27c | 0.1487 | 0.1487 | met |
| worst hold slack of the routed controller, slow and fast, 5 % derate | at least 0 | 0.1797 | ns | tt_1v20_27c | 0.1797 | 0.1797 | met |
| detailed-router and antenna violations of the routed controller | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met |
| Q's drains to S0's and S1's drains, least distance in any cell of the tile (layout) | at least 1.5 | 1.55 | um | tt_1v20_27c | 1.55 | 1.55 | met |
| greatest voltage across any two terminals of the wordline-driver, assist and access devices during writes, 1.32 V (schematic; one column, the row's other 15 cells as gate loads) | at most 1.5 | 1.4616 | V | ss_1v08_125c temp=-40 vdd=1.32 | 1.4544 | 1.4616 | met on the schematic |
| unassisted write: lowest V(Q) in a 10 ns wordline pulse at VSS, one cell (schematic; wrua also prints s_flipped) | no limit | 0.45945 | V | ss_1v08_125c temp=-40 | 0.30409 | 0.45945 | measured on the schematic (stretch) |
| 70 fC on S0, both stored values, cells flipped, ss 1.08 V -40 C (transistors) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic |
| 70 fC on S1, both stored values, cells flipped, ss 1.08 V -40 C (transistors) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic |
| simultaneous 50 fC on S0 and S1, both stored values, cells flipped, ss 1.08 V -40 C (transistors) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic |
| n-well forward bias VDD - VNW, DC, the whole array's well as load, ss 1.08 V -40 C (schematic) | at least 0.25 | 0.40452 | V | ss_1v08_125c temp=-40 | 0.40452 | 0.40452 | met on the schematic |
| n-well forward bias VDD - VNW, DC, the whole array's well as load, every corner at both temperature ends (schematic) | at most 0.45 | 0.40452 | V | ss_1v08_125c temp=-40 | 0.053259 | 0.40452 | met on the schematic |
| n-well forward bias VDD - VNW at fast and hot, DC, the whole array's well as load (schematic) | at most 0.2 | 0.068726 | V | sf_1v08_125c temp=125 | 0.053259 | 0.068726 | met on the schematic |
| n-well forward bias VDD - VNW, ff 1.08 V 125 C, DC, the whole array's well as load (schematic) | at most 0.2 | 0.043534 | V | ff_1v32_m40c temp=125 vdd=1.08 | 0.043534 | 0.043534 | met on the schematic |
| the well bias generator's static current from VDD, DC, every corner at both temperature ends (schematic) | at most 0.3 | 0.24883 | uA | ff_1v32_m40c temp=-40 | 0.068952 | 0.24883 | met on the schematic |
| VDD - VNW 2 us after a 100 ns and a 1 us supply ramp from 0 V, distance from its DC level, the worse ramp, the whole array's well as load (schematic) | at most 10 | 2.7223 | mV | ss_1v08_125c temp=125 | 0.077642 | 2.7223 | met on the schematic |
| longest strike recovery over every struck node, stored value and start: strike to the last instant at which Q-QN or S1-S0 has the wrong sign; a case still wrong at its phase's end prints the phase's length, a lower bound (transistors, extracted tile) | at most 5 | 1.241 | ns | fs_1v08_m40c | 0.416 | 1.241 | met on the schematic |
| longest strike recovery, as strike_recovery, ss 1.08 V -40 C (transistors, extracted tile) | at most 5 | 3.6925 | ns | ss_1v08_125c temp=-40 | 3.6925 | 3.6925 | met on the schematic |
| longest write completion over the strike bench's 48 cell writes: wordline opening (WLN 50 % fall) to Q-QN and S1-S0 staying in the written sign beyond 90 % of their settled values (transistors, extracted tile) | at most 20 | 3.5297 | ns | ss_1v08_125c | 1.1981 | 3.5297 | met on the schematic |
| longest write completion, as write_complete, ss 1.08 V -40 C (transistors, extracted tile) | at most 20 | 13.246 | ns | ss_1v08_125c temp=-40 | 13.246 | 13.246 | met on the schematic |
| struck cells whose Q-QN or S1-S0 differed from the written data 50 ps before their strike, all three starts (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| struck cells not in their written state before the strike, ss 1.08 V -40 C (transistors, extracted tile) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic |
| cells flipped by a strike 0.5 ns after a read and a re-read of the row in the next cycle or 5 ns after the strike, 16 strikes, ss 1.08 V -40 C (transistors, extracted tile) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic |
| cells flipped by a strike 0.5 ns after a read and a re-read of the row in the next cycle or 5 ns after the strike, 16 strikes (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
| row decoder and control: write cycles with a read's SE or WLDUM and read cycles with WACT, ss 1.08 V -40 C (transistors) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic |

<!-- end of results -->

## The drawn tile

![the 2x4 tile](docs/tile2x4.png)

`layout/tile2x4.py` (klayout.db) draws the 2 x 4 tile of cells on the kit's layers under its
ordinary logic rules: rows mirrored about the shared bitline contacts, Q's drains at the left
end of each cell and QN's at the right, S0's and S1's in the middle, 1.55 um from both. P1 and P3
(3.0/0.13) are drawn as the schematic gives them, four 0.75 um fingers each in one strip, and
share a VDD diffusion on the cell's axis (the script stops unless its w, l and ng equal the
schematic's, as LVS merges fingers). The cells' pMOS bodies are the n-well, one well a tile on its
own net VNW (the well bias generator holds it below VDD): two n-well taps a cell, each its own
Activ island away from every p+ diffusion, reach the VNW rail on Metal3 between the two rows
(the script checks that no tap touches p+ or sits near pSD; tests/test_tile2x4.py traces the
nets: VDD, VNW and VSS apart, every tap and the whole well on VNW). Cell pitch 9.53 um along the
wordline by 4.925 um along the bitlines (46.94 um2), tile 38.12 um x 9.85 um (375.5 um2; the
configuration's area figure, 386.77 um2, counts the n-well's enclosure past the outer cells);
with P1/P3 at 4.0 um in four 1.0 um fingers the cell was 9.53 x 5.175 um (49.32 um2), with the
earlier eight fingers in two strips 9.53 x 6.385 um (60.85 um2). Bitlines on Metal2, the VDD and
VNW rails on Metal3, the VSS and VDD straps on Metal4, the wordline in poly. `make layout` writes
build/gds/tile2x4.gds; `signoff run signoff/tile.toml` checks it: SIGNOFF PASS (DRC clean, LVS
match of 96 devices and 13 ports, extraction, and the tile_strike row on the extracted tile
alone, its well on its VDD, the unbiased case: flips 0 and unwritten 0 at all five corners);
`python/rhbd/spacing.py` measures the drain spacing (the spacing bench: 1.55 um for QN and for
Q). Figures: `signoff run signoff/tile.toml`, 2026-12-25, working tree after commit 9cd1dc6 with
the 3.0 um cell (the tile as committed with it).

Drawn junctions against the schematic's (spice/cell12t.sp), from the script's geometry: P1's and
P3's drains, two inner 1.0 x 0.38 um diffusions, are 0.76 um2 with 1.52 um of edge off the gates,
as in the schematic. Their sources (at VDD, over the well at VDD) were compared with the drawing
only for the earlier eight-finger sizing (commit 301a981: 2.10 um2 and 5.68 um drawn against
1.82 um2 and 5.64 um), not for the four fingers. P5's and P6's Q/QN ends are contacted, 0.45 x 0.34 um: 0.153 um2 and 1.13 um against
0.108 um2 and 0.48 um; their bitline ends, half of the shared 0.45 x 0.41 um, 0.092 um2 and
0.41 um against 0.0765 um2 and 0.64 um. P4's and P2's Q/QN pads are 0.10 um2 against 0.036 um2.

## Tools

- `signoff` is the project's sign-off tool and is needed to run the benches and CI; its last
  line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every
  failure is on the pending list, `signoff/pending`).
- ngspice 45 with the kit's PSP models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
  numpy, scipy, pytest and the klayout module (installed by `.ci/run`).

## Set-up

    make sim     # the main job: the whole macro at the typical corner, one word written and
                 # read back (benches/sim.sp); ends by printing its read access (ns), the write
                 # and read cycles' supply current and their mean (uA), errors and the corner
    make test    # what CI runs: generated files current, the tile's GDS, pytest, then
                 # `signoff run signoff/tile.toml` and `signoff run signoff/sram.toml`
    make layout  # the drawn tile's GDS, build/gds/tile2x4.gds (needs the klayout Python module)
    make checkerboard-full CORNER=tt_1v20_27c   # the checkerboard on all 256 cells, outside CI

`make sim` takes about 2 minutes on one core and ends with its figures (tree of commit b1e35c8,
2026-12-25, 2 min 8 s with the layout step):

    make sim: benches/sim.sp at tt_1v20_27c (tt, 1.20 V, 27 C)
      read access, WLN15 (50 %) to Q15 (50 %), row 15 column 15: 1.272 ns
      supply current of the write cycle (VDDA + VDD): 67.318 uA
      supply current of the read cycle (VDDA + VDD): 59.454 uA
      mean of the write and read cycles: 63.386 uA
      errors (16 outputs and 16 cells of word 15): 0

(three cycles: the row supply_current is the supply bench's mean over 4 writes and 4 reads.)
`make test` runs every bench at every corner and sample on all cores: 45 minutes on 8 cores
in the clean-clone run of commit ce1c67a (docs/review.md, CI time); the clean-clone run of
commit 1ecf983, the same circuits and benches, took 90 minutes on the same 8 cores, which then
ran `make sim` in 3 min 24 s against the 2 min 8 s above. `make checkerboard-full` takes about
40 minutes a corner on one core and writes its record to runs/checkerboard_full/CORNER.md.

## Where things are

| path | what |
|---|---|
| `spice/` | one block a file (`cell12t`, `tile2x4`, `cell6t`, `wlload`, `rowdec`, `precharge`, `wdrv`, `senseamp`, `sedelay`, `ctrl`, `wellbias`: the array's n-well bias generator); `wellload`, the well's lumped load of the cells a bench does not simulate as devices (included by the decks and levels); generated by `scripts/gen_levels.py`: `array` (all 256 cells: the 11 drawn tiles and 168 `cell12t_drawn`, the schematic cell with the drawn tile's inner-node wire), `array_crit` (the specification's array model: the critical row and column as the 11 tiles, the other positions as wordline and bitline loads), `sram16x16`, `column16`; `rowdec` by `scripts/gen_rowdec.py`; `sram16x16_split` (the macro with each block class on its own supply) by `scripts/gen_supply.py`; `ses.sp` holds the chosen sense-enable setting |
| `benches/` | ngspice decks. Hand-written: `checkerboard` (on `array_crit`; `make checkerboard-full` runs it on `array`), `supply` (the supply current by block class, all 256 cells), `sim` (`make sim`), `strike`, `reread` (a struck row read again), `hsnm`, `wellbias` (the well's level, DC), `wbstart` (its start-up from power-up). Generated: `read`, `standby`, `strikemc`, `wrmm`, `assistv` (write-assist device voltages), `wrua` (unassisted write margin) by `scripts/gen_benches.py`, `tilestrike` by `scripts/gen_tilestrike.py`, `supply_cells.inc` and `sim_cells.inc` (the start states and cell checks of supply and sim) by `scripts/gen_supply.py`, the block benches `sa`, `sedelay`, `decctrl` by `scripts/gen_sa.py`, `gen_sed.py`, `gen_decctrl.py` (decctrl is signed off at ss -40 C); `scripts/genout.py` is the generators' common writer (the GENERATED line); `scripts/crossings.sh` runs the crossings of docs/crossings.md outside CI |
| `python/rhbd/` | measurement code: `snm` (butterfly hold SNM), `strike` (strike pulses), `qcrit` (bracketed bisection) and `qcrit_bench` (the critical-charge command bench), `spacing` (drain spacing by net in the tile's GDS), `wellpass` (the well's first pass that starts VNW at its level in the decks that start from uic); `scripts/sim_report.py` prints `make sim`'s figures; tests in `tests/` (test inputs the project writes in `tests/cases/`, planted faults in `tests/faults/`) |
| `signoff/` | `sram.limits.toml` and `tile.limits.toml` (the specification's locked rows), `sram.toml` (cells, benches, the project's own rows, planted faults), `tile.toml` (the drawn tile: DRC, LVS, extraction, tile_strike), `pending` |
| `layout/` | `tile2x4.py`, the drawn 2x4 tile (klayout.db); `tile_png.py`, its picture (`klayout -zz -r`) |
| `docs/` | `conventions.md` (ports, cycle, pitch and wire), `review.md` (review findings and their tests, CI time), `failures.md` (design failures, causes, fixes), `crossings.md` (each block's shortest bench at the crossings), `tile2x4.png` |
