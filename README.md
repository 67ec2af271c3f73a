# spar-weave

spar-weave is a Rust library of typed layout primitives for the 3.3 V devices of IHP SG13G2 (`sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`). One typed description of a cell writes its SPICE netlist, its GDS (through `gds21`) and its LEF abstract (through `lef21`). Matching intent (common centroid, interdigitation, end dummies, guard rings) is part of a primitive's type, and the intent of every cell is written to a manifest beside its views.

The blocks built on it are a folded-cascode OTA (3.3 V, 10 pF), a 4-bit trim-fuse read path and, later, a two-stage Miller OTA.

## Commands

| command | does |
|---|---|
| `make` | builds `spar` and writes every view of every cell into `build/` |
| `make test` | `cargo test`, `make`, `signoff run` on every configuration, then prints `signoff/pending` |

Both install what they need that is missing (`poppler-utils` from Debian, for the rule-table test). `make committed` copies the built SPICE, LEF and intent views over the committed ones in `views/` after a deliberate change, and `make studies` runs the studies in `studies/`, which are kept out of CI.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS with Magic and Netgen, extraction, the LEF check, the benches over corners and mismatch, the rebuilt views and the faults |
| cargo and rustc | the library and the `spar` command |
| ngspice, Magic, Netgen, KLayout | called by `signoff`, and ngspice by the studies |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, decks and the layout rules document |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which lists every unmet row and every part not built yet. `make test` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Cells

| cell | contents | ports | size |
|---|---|---|---|
| `ota_pair` | input pair M1, M2 (hv NMOS, 80 um / 1 um each, 8 fingers of 10 um) as A B B A, one dummy at each end, p+ ring on VSS | INP INN D1 D2 TAIL VSS | 29.9 um x 14.8 um |
| `ota_fold` | fold sources M4, M5 (hv PMOS, 320 um / 2 um each, 32 fingers of 10 um) interdigitated, one dummy at each end, n-well ring on VDD | G D4 D5 VDD | 163.64 um x 15.37 um |

`spar build --size KEY=UM` changes a size (`pair_w`, `pair_l`, `fold_w`, `fold_l`, and `dummies` as a count). A size off the 5 nm grid or outside the model range is refused and no file is written.

## Layout of the repository

| path | contents |
|---|---|
| `src/` | the library: `tech` (layers and rules), `geom`, `mos`, `tap`, `row`, `matched`, `view` (writers), `cells` |
| `views/` | committed SPICE, LEF and intent views, held equal to `build/` by `[[rebuilt]]` |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | Rust tests |
| `studies/` | short simulations run outside CI |
| `doc/` | the design review table and the changes to the plan |
