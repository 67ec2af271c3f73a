# spar-weave

spar-weave is a Rust library of typed layout primitives for the 3.3 V devices of IHP SG13G2 (`sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`). One typed description of a cell writes its SPICE netlist, its GDS (through `gds21`) and its LEF abstract (through `lef21`). Matching intent (common centroid, interdigitation, end dummies, guard rings) is part of a primitive's type, and the intent of every cell is written to a manifest beside its views. `spar check` reads the GDS back and proves from it alone that centroids coincide, rows end in dummies on the rail of exactly the fingers' size, the gates of every matched row stand mirror-symmetric on the 5 nm grid, guard rings are closed and every rppd unit has the width and length of its manifest, which LVS cannot see.

The blocks built on it are a folded-cascode OTA (3.3 V, 10 pF), a 4-bit trim-fuse read path and, later, a two-stage Miller OTA.

## Commands

| command | does |
|---|---|
| `make` | builds `spar`, characterises the hv devices, sizes the OTA and writes every view of every cell into `build/` |
| `make check` | `spar check` on every built cell that has a manifest |
| `make rules` | `scripts/rules.py` on every built GDS: the farthest N+ diffusion from a substrate tie (LU.b) and the least space beside wide lines (M1.e, Mn.e, M1.f, Mn.f, TM2.bR), each with its margin |
| `make test` | `cargo test`, `make`, `make check`, `make rules`, `signoff run` on every configuration, the second methods against the sign-off's figures, then prints `signoff/pending` |

Both install what they need that is missing (`poppler-utils` from Debian, for the rule-table test). `make committed` copies the built SPICE, LEF, intent views and `kprime.toml` over the committed ones in `views/` after a deliberate change, `make cells` redraws the cells and the schematic from the committed `kprime.toml` without characterising, `make studies` runs the studies in `studies/`, `make bench-check` times `spar check` against the kit's KLayout LVS on `ota_fold`, and `make picture` draws `build/gds/ota.gds` to `doc/ota_layout.png` `build/gds/fuse_bit.gds` to `doc/fuse_layout.png`, and `build/gds/fuse_bank.gds` to `doc/fuse_bank_layout.png` and, its left 180 um, `doc/fuse_bank_detail.png`, with KLayout's Python (`$PYTHON_EXE`). The last three are kept out of CI.

| `spar` command | does |
|---|---|
| `spar characterise` | fits K' of each hv device role from ngspice operating points and iterates with the sizing until gm1 agrees within 2% (`build/kprime.toml`) |
| `spar size` | prints what the sizing procedure returns from `views/kprime.toml`, then the fuse bit's figures: the comparator's offset at each corner (its gain from an operating point), the margin at each corner from the hand formula, and the read path's operating point with each stated fuse (`--runs DIR` holds those runs, `build/size` by default) |
| `spar swing LOG --min-db GAIN` | reads the points of a run of the `swing` bench and prints the lowest and highest OUT reached from mid-supply at which the open-loop gain still meets GAIN; `signoff` runs it after each run of the bench |
| `spar trimmed LOG` | reads the offsets of the bank-trimmed OTA and of the OTA trimmed from sources at each code from a run of the `trimmed` bench, and prints the largest difference between their shifts from code 0 (`shift_error_mv`); `signoff` runs it after each run of the bench |
| `spar trim LOG` | reads the offset at each of the 16 codes from a run of the `trim` bench and prints the figures of the trim rows (sign count, code 8 against code 0, full scale each way, and each step over the mean step); `signoff` runs it after each run of the bench |
| `spar build` | sizes the OTA, runs its operating-point check at three corners, and writes the views |
| `spar check CELL.gds CELL.toml` | the intent check: centroids, dummies and their sizes, the placement of the gates, rings and rppd unit sizes read from the GDS against the manifest (`doc/intent_check.rst`) |

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS with Magic and Netgen, extraction, the LEF check, the benches over corners and mismatch, the rebuilt views and the faults (`missing_dummy`, `narrow_dummy`, `pair_gate_moved`, `ring_gap` and `pair_ring_unjoined` through `make check`, `trim_sign_swapped` through the trim bench, `powerup_cap_removed` through the fuse bit's power-up bench, and `clk_ungated` and `read_hold_bypassed` through the fuse bank's read bench) |
| cargo and rustc | the library and the `spar` command |
| ngspice | the characterisation, the sizing's operating-point check, the second methods and the studies, and called by `signoff` |
| Magic, Netgen, KLayout | called by `signoff`; KLayout's Python module (`$PYTHON_EXE`, with numpy) also runs `scripts/rules.py` and draws the layout picture (`scripts/render_layout.py`) |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, decks and the layout rules document |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which lists every unmet row and every part not built yet. `make test` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Cells

| cell | contents | ports | size |
|---|---|---|---|
| `ota_pair` | input pair M1, M2 (hv NMOS, 81.78 um / 1 um each, 12 fingers of 6.815 um) as A B B A, one dummy at each end, p+ ring on VSS | INP INN D1 D2 TAIL VSS | 40.94 um x 11.615 um |
| `ota_fold` | fold sources M4, M5 (hv PMOS, 615.68 um / 2 um each, 64 fingers of 9.62 um) interdigitated on shared diffusion, and above them the fold cascodes M6, M7 (163.26 um / 1 um each, 18 single-finger islands) in a symmetric order, one dummy at each end of both rows, one n-well ring on VDD | G GC D4 D5 D6 D7 VDD | 315.96 um x 26.12 um |
| `ota_tail` | tail M3, IBIAS diode MB1 and bias sink MB2 (hv NMOS, units of 5.37 um / 2 um, 40, 4 and 5 units), ratioed 10:1 and 5:4 to MB1, one island a unit in a symmetric order, one dummy at each end, p+ ring on VSS | IBIAS T PB2 VSS | 150.92 um x 10.17 um |
| `ota_mirror` | `CascodeMirror`: mirror M10, M11 (228.12 um / 4 um each, 24 fingers of 9.505 um) in units of 4 fingers on shared diffusion, the cascodes M8, M9 (45.3 um / 1 um each) one island over each mirror unit with a dummy on each side, p+ ring on VSS; beside it R2 (3 rppd units of 1 um x 8.89 um in series, 7.06 kOhm) with a dummy unit at each end in a p+ ring of its own | NG NM OUT VSS | 238.06 um x 23.565 um |
| `ota_bias` | replicas M12, M14 (30.8 um / 2 um each) as A B B A on shared diffusion and their cascodes M13, M15 (13.61 um / 1 um each) on islands above, n-well ring on VDD; beside it R1 (17 rppd units in series, 40.02 kOhm) with a dummy unit at each end in a p+ ring on VSS | PB1 PB2 VDD VSS | 73.36 um x 21.935 um |
| `ota_trim_dac` | offset-trim DAC: reference MTR and sinks MT0, MT1, MT2 (hv NMOS, units of 4 um / 2 um, 2, 1, 2 and 4 units) one island a unit in a symmetric order, bit switches ST0 to ST2 and the sign decode's pull-down MTI (2 x 2 um / 0.5 um), sign switches STP, STN (4 x 2.5 um / 0.5 um each) as A B B A, one dummy at each end of the sink and sign rows, p+ ring on VSS; beside it the feed MTF and the decode's load MTL (hv PMOS, units of 3.94 um / 2 um, 2 and 1 units) in an n-well ring on VDD | VDD VSS PB1 F1 F2 TRIM0 TRIM1 TRIM2 TRIM3 | 57.8 um x 17.07 um |
| `fuse_read` | read path of one fuse bit: read sources MPD, MPF, MPR (hv PMOS, units of 5 um / 2 um, 1, 10 and 10 units) one island a unit in a symmetric order, one dummy at each end, n-well ring on VDD; below it the select pair MSF, MSR (hv NMOS, 2 x 5 um / 0.5 um each) on single-finger islands as A B B A, one dummy at each end, p+ ring on VSS; beside it RREF (4 rppd units of 2 um x 4.76 um in series, 2.6 kOhm, from REF to VSS) with a dummy unit at each end in a p+ ring of its own | VDD VSS IBIAS READ F REF | 71.5 um x 23.3 um |
| `fuse_comparator` | READ hold, clock gate, comparator, latch and output of one fuse bit: READ passed to RH while CLK is low and held while it is high (MK1, MK2, MT1, MT2 and MH1 to MH6), ENB = NAND(CLK, RH) (MG1 to MG4), a PMOS-input StrongARM comparator with its input pair MC1, MC2 (hv PMOS, 4 x 4 um / 1 um each) as A B B A with one dummy at each end and a weak tail MCT (2 x 0.3 um / 2 um), inverters of its outputs, a NAND latch whose QB half is the stronger (MLA1 to MLB4, and MCAP from QB to VDD) and the output inverter; PMOS in an n-well ring on VDD, NMOS in a p+ ring on VSS, the comparator mirror-symmetric about the input pair's axis | VDD VSS F REF READ CLK Q | 46.76 um x 24.88 um |
| `fuse_bit` | one bit of the trim-fuse read path, flat: `fuse_read` on the left, `fuse_comparator` on the right, F, READ, REF and CLK on Metal3 columns between them, F, READ and CLK out to the bottom edge; its schematic is the device lines of both cells, the devices of `design::fuse` and the cells' dummies | VDD VSS IBIAS F READ CLK Q | 122.26 um x 24.88 um |
| `fuse_bank` | the four-bit trim-fuse read path: an hv NMOS mirror (MBD and the sinks MB0 to MB3, each of 2 units of 5 um / 4 um, one ratioed group with a dummy at each end in a p+ ring on VSS) that draws 10 uA from each bit's IBIAS on PG0 to PG3, and four `fuse_bit` side by side; READ and CLK on Metal2 buses below the bits, PG0 to PG3 and the supply trunks on Metal2 above and below; its schematic instantiates `fuse_bit` four times (X0 to X3) | VDD VSS IBIAS F0 F1 F2 F3 READ CLK Q0 Q1 Q2 Q3 | 571.25 um x 42.88 um |
| `ota` | the whole OTA, flat: `ota_tail` at the bottom, `ota_trim_dac` above it, `ota_pair` with `ota_bias` to its left, `ota_fold`, and `ota_mirror` turned over on top, wired in Metal3 with the two branches of each differential path as mirror images; its schematic is the sized design's netlist (M1 to M15, MB1, MB2, R1, R2 and the DAC's devices) | VDD VSS INP INN OUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 | 315.96 um x 110.86 um |

Members whose sources differ (M6 and M7 on the fold nodes, M8 and M9 on the mirror drains, M13 and M15) cannot share diffusion, so they are drawn as a row of islands: each unit on Activ of its own, the second half of the row in the reverse order and with its diffusion reversed, so that every member's centroid falls on the row's centre. The tail devices share their source but are drawn the same way, so that every unit of the ratio stands on an island of the same shape and the ratio is set by the unit count alone.

The fold cascodes M6 and M7 are a second row of `ota_fold` rather than a cell of their own. Their sources are the fold nodes F1 and F2, whose capacitance sets the OTA's second pole, and in one cell these nodes reach the cascodes over 10 um of Metal3, with their capacitance extracted and signed off with the cell. Both rows are PMOS on VDD, so they share one n-well and one ring. The cost is area: the cascode row is 68 um long under a ring that spans the fold row's 316 um, which adds about 3,500 um2 against a cell of their own.

R2 lies in `ota_mirror` rather than in `ota_bias`, because both its ends (the cascode gate NG and the mirror gate NM) are nodes of the mirror, and the mirror gate's pole is the OTA's third. In the cell NG reaches R2 over 43 um of Metal3 and Metal4 and NM over 32 um, where in `ota_bias` they would cross the OTA. R1 and R2 use one unit size, 1 um by 8.89 um, chosen so that both are whole numbers of units.

In `fuse_read` the reference RREF runs from REF to VSS, and VSS is also the net of its ring and its dummies. The head of RREF on VSS is tied to the ring through the head of the dummy beside it, and the intent check reads RREF as the chain from REF to VSS and leaves out the dummies, whose heads are all on VSS. The sources and the select pair share one vertical axis, and the drains SF and SR rise to the sources as mirror images 1.5 um either side of it. READ, F and REF leave the cell on Metal4 at its right edge, where the bit's comparator will stand, with READ between F and REF so that its coupling reaches both alike (4.7 fF and 4.4 fF in the extraction). IBIAS leaves on Metal4 at the left edge.

`ota` copies the shapes of its cells into one structure rather than instantiating them, with each cell's nets renamed to the OTA's, so the signed-off cells appear in it exactly as drawn and `spar check` finds every group of every cell in it. The pair, the fold and the mirror share one vertical axis. The pair's drains reach the fold nodes over two Metal3 wires 14 um either side of it, and the fold cascodes reach the mirror over two wires 8.07 um either side, each pair of wires mirror images of one another with the same vias. Wires are as wide as their largest current needs at half the process specification's current density, which leaves every signal wire at the routing width of 0.3 um, and the supply trunks are 2 um wide to keep their drop near 1 mV. The layout and its figures are described in `doc/ota.rst`.

TRIM[3:0] is a sign-magnitude code. TRIM[2:0] sinks that many LSB currents from one fold node (sized at 0.8 uA, 0.95 uA at tt as built), and TRIM[3] = 1 takes it from F1, which lowers the input offset. Code 0 and code 8 sink nothing. Every bench of the sign-off table ties TRIM to VSS, and `benches/trim.sp` runs all 16 codes. The DAC is described in `doc/ota.rst`.

Inner nets that the intent check needs (C1 and C2 in `ota_mirror`, PXA and PXB in `ota_bias`, TREF, TD0 to TD2, TN and TRIM3B in `ota_trim_dac`, SF and SR in `fuse_read`, and CLKB, RH, RHB, NK1, NK2, ENB, NG, TS, X1, X2, O1, O2, S1B, S2B, QI, QB, NA and NB in `fuse_comparator`, with REF in `fuse_bit`, and PG0 to PG3 in `fuse_bank`) are named by text on the metal's text layer only, and are not ports.

The sizes come from the sizing procedure. `spar build --size KEY=UM` overrides a drawn size (`pair_w`, `pair_l`, `fold_w`, `fold_l`, the rppd unit's `res_w` and `res_l`, and `dummies` and `tail_reference` as counts), and `--target KEY=VALUE` a design target (`slew_vus`, `load_pf`, `gbw_mhz`, `fold_factor`, `vsat`). A size off the 5 nm grid or outside the model range or the layout rules, a ratio that is no whole number of units, a target that the procedure refuses, or a design that fails the operating-point check is refused and no view is written. The design, its sizing and its figures are described in `doc/ota.rst`, and the fuse bit and the bank in `doc/fuse.rst`.

## Layout of the repository

| path | contents |
|---|---|
| `src/layout/` | drawing: `tech` (layers and rules), `geom`, `mos`, `tap` (taps and guard rings), `row` (rows on shared diffusion and rows of islands), `matched` (the matched groups, `CascodeMirror` and `Ratioed`), `rppd` (`Rppd` and `RppdArray`), `route` (wires between the parts of a cell) and `ties` (the distance of every diffusion from a tie of its well, LU.a and LU.b); the drawn cell itself is in `layout/mod.rs` |
| `src/views/` | the SPICE, GDS and LEF writers and `intent` (the manifest) |
| `src/check/` | the intent check: reading and flattening the GDS, devices and nets, then a file for each decision |
| `src/design/` | `sizing` (the procedure), `ota` (sized devices, netlist, operating-point check), `trim` (the DAC's devices and its LSB from the simulated offset slope), `fuse` (the fuse bit's devices, its hand margins and comparator offset, and its read path's operating-point check), `offset` (hand sum) and `characterise` |
| `src/sim/` | `ngspice` (runs and their figures), `crosscheck` (the second methods), and `swing`, `trim` and `trimmed`, which read the figures of those benches from their logs |
| `src/cells/` | a file for each cell of the OTA (`ota_pair`, `ota_fold`, `ota_tail`, `ota_mirror`, `ota_bias`, `ota_trim_dac`), `ota` (the whole OTA from its cells), `fuse_read`, `fuse_comparator` and `fuse_bit` (one bit of the fuse read path), `fuse_bank` (the four-bit bank), and the drawn sizes and the writing of views in `cells/mod.rs` |
| `src/bin/spar.rs` | the `spar` command |
| `views/` | committed SPICE, LEF and intent views and `kprime.toml`, held equal to `build/` by `[[rebuilt]]` |
| `benches/` | the ngspice benches that `signoff` runs: `loop`, `step`, `offset`, `supply`, and `openloop` (open-loop gain under a DC servo and the tail source's headroom over its saturation voltage, at input common modes of 1.2 V and VDD - 0.6 V), `psrr` and `cmrr` (the gain from VDD, from VSS and from the input common mode to OUT against the open-loop gain, under the same servo) `swing` (the open-loop gain with OUT held at each point from 0.2 V to VDD - 0.2 V) `trim` (the offset at each of the 16 trim codes), and for the fuse bit `read_bit` (power-up, a read of each stated fuse compared after READ falls and CLK pulses again, CLK pulses with READ low, and READ rising while CLK is high) and `powerup` (supply ramps of 1 ms and 100 ms over mismatch samples), and for the bank `read` (power-up, the 16 codes, each compared before CLK, while CLK is high and after READ falls and CLK pulses again with the fuse elements at the complement, ENB watched with READ low, a CLK train with READ low, and READ rising and falling while CLK is high) and `trimmed` (the bank's Q on the OTA's TRIM against an OTA trimmed from sources, at codes 0, 3, 8, 11, 5 and 14), whose piecewise-linear sources `fuse_sources.py` types out |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | Rust tests (among them the second methods for R1, R2, the tail ratios and the read current and RREF of `fuse_read` in `second_cells.rs`, the fuse bit's hand margins and comparator offset in `fuse_sizing.rs`, `swing_command.rs` for `spar swing`, `trim_command.rs` for `spar trim`, `trimmed_command.rs` for `spar trimmed`, and `read_bench.rs` for the bank benches' sources, with helpers of the command tests in `tests/common`), the second-method decks in `tests/cases/second/`, the intent-check cases and their generator in `tests/cases/intent/`, the generator of the rule cases in `tests/cases/rules/`, and the fault patches in `tests/faults/` |
| `scripts/` | `rules.py`, the project's own measure of LU.b and the wide-line spacing rules on a GDS (`doc/ota.rst`), and `render_layout.py`, a PNG of a cell's GDS with the main layers in distinct colours |
| `studies/` | short simulations run outside CI |
| `doc/` | the OTA, the fuse bit and the bank, the intent check, the design review table and the changes to the plan |
