# hatch-sizer

hatch-sizer sizes and lays out single-phase, low-clock-power flip-flops for IHP SG13G2 on our own 3.36 um row (`HatchSite`, 0.48 by 3.36 um, against the kit's 3.78 um). Each cell is a CDL template and a Python layout plan. The generator turns the plan and the cell's size vector into a Magic Tcl script, Magic draws the cell with the kit's technology, a KLayout step adds the pSD band, and the LEF is read back from the GDS. The cells are judged by `signoff`.

The library's flops are the Adaptive Coupling flip-flop (`acff_1`), its stacked variants (`acssff_1`, `acasff_1`) and a transmission-gate reference (`tgff_1`), with the support cells a block needs. Today `tap_1`, `inv_1`, `tgff_1`, `acff_1` and `acssff_1` are drawn and pass drc, abutment, lvs, pex, lef and original. After extraction the three flops write and hold at tt and ss. The write rows of acff_1 and acssff_1 run 30 mismatch samples at each corner, while tgff_1's write row and the three fall rows (`*_fall_hold`) run nominally. The Liberty of these cells at tt and ss comes from our own characteriser and passes the logic, liberty and arcs checks. The flops bench (`benches/flops.sp`) measures them beside the kit's `sg13g2_dfrbpq_1` and `sg13g2_dfrbp_1`: acff_1 and acssff_1 take less than half of tgff_1's energy per cycle at 10% data activity, as the specification asks. The sizing loop (`doc/loop.rst`) found acff_1's vector in 18 sites, one fewer than its hand-sized start, at 1.39 times tgff_1's D-to-Q against the 1.6 allowed (`doc/loop/acff_1.rst`), and acssff_1's in its start's 19 sites at 1.52 times (`doc/loop/acssff_1.rst`). A test block of these cells (`block/`) is placed and routed by OpenROAD-flow-scripts on our row and passes the routed check; its flow takes about 70 s on 2 cores (`doc/block.rst`). Everything not built yet is listed in `signoff/pending`.

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | installs the Python package in `.venv`, builds every drawn cell from its committed sizes under `build/`, extracts and characterises them at tt and ss, writes the Liberty and Verilog views, places and routes the test block, and runs `signoff run signoff/hatch.toml` |
| `make test` | the same install, build and characterisation, the loop's evaluation of the committed vectors (`make loop`), the whole sign-off run, then the unit tests and `signoff run signoff/kit.toml` on the kit's reference cells, which our characteriser takes beside the rest in a folder outside the project (`KIT_RUNS`, under `$TMPDIR` or `/tmp`), and prints the open items of `signoff/pending` (or none); `.ci/run` calls it |

The tools must be on PATH: `python3.11`, `magic`, `klayout`, `ngspice`, `netgen`, `openroad`, `yosys`, `sta`, `iverilog`, `vvp`, `patch`, `make` and `signoff`, with `PDK_ROOT` holding `ihp-sg13g2` and `FLOW_HOME` holding OpenROAD-flow-scripts. The Python packages (numpy, jinja2, liberty-parser, klayout, matplotlib and pytest) come from PyPI through `pyproject.toml`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. `signoff run signoff/hatch.toml` checks every listed cell (drc with the kit's KLayout deck, abutment in flipped rows, lvs, pex, lef, original, logic, liberty, arcs, the specification rows and the `[[rebuilt]]` views). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, which is where the library stands until every cell of the plan is built.

`signoff/kit.toml` is a second configuration, of kind `models`. It holds the Liberty that our characteriser writes for four of the kit's cells (`sg13g2_inv_1`, `sg13g2_buf_2`, `sg13g2_dfrbpq_1` and `sg13g2_dfrbp_1`, extracted from the kit's GDS) against the kit's own Liberty, and so checks the characteriser with figures that nobody here made.

`signoff/hatch.limits.toml` is the specification (corners, binding and stretch rows, recorded figures). It is a locked copy, made with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares it with the original itself.

## Working on a cell

| Command | Result |
|---|---|
| `make cells CELLS=inv_1` | `build/cdl`, `build/tcl`, `build/gds` and `build/lef` for one cell |
| `make views` | rebuilds and copies the generated Tcl, CDL, LEF and `platform/make_tracks.tcl` over the committed ones |
| `make block` | places and routes `hatch_block` in `build/block/` with OpenROAD-flow-scripts |
| `make libs` | extraction, characterisation and `build/lib/hatch_tt.lib`, `build/lib/hatch_ss.lib`, `build/verilog/*.v` |
| `make libviews` | the same, copied over `lib/` and `verilog/`, and the results table of `doc/characterisation.rst` written from them |
| `make kit` | the kit's reference cells extracted and characterised into `build/lib/kit_tt.lib` and `build/lib/kit_ss.lib`, then `signoff run signoff/kit.toml`; `make kitviews` copies the two over `lib/` |
| `make picture` | redraws `doc/img/row_inv_1_tap_1.png` from the built GDS |
| `make plans` | every vector of each flop's list (`cells/<flop>/space.toml`) drawn in its own root under `build/plans/` and put through `signoff run --only drc,lvs` (about 20 s a vector); `python3 -m hatch_sizer.plans acff_1 --only all_least,all_greatest` picks some, `--list` prints the list |
| `make loop` | the committed `sizes.toml` of tgff_1, acff_1 and acssff_1 through the loop's evaluator (log in `build/loop/<cell>/candidates.jsonl`, which the rerun bench of `signoff run` reads), and the all-least and all-greatest vectors of each plan through drc and lvs |
| `.venv/bin/python -m hatch_sizer.loop evaluate acff_1 --vector my.toml --workers 2` | draws, checks, extracts and simulates size vectors at tt and ss, one worker root each, and logs them (about 2 minutes a vector on one core); `mismatch acff_1 --vector my.toml` runs the 30-sample writes and holds |
| `.venv/bin/python -m hatch_sizer.loop search acff_1 --budget 200 --workers 6 --seed 1` | walks acff_1's area classes up to its start's width, and commits the least-area vector that meets the bounds, its mismatch samples and the specification's own benches to `cells/acff_1/sizes.toml`; `--past N` is an exploratory walk past the start that commits nothing; a stopped run resumes from the log |
| `.venv/bin/python -m hatch_sizer.loop select acff_1`, `.venv/bin/python -m hatch_sizer.loop.report acff_1` | the selector's choice from the log, and the run report `doc/loop/acff_1.rst` with its plot |
| `make plansdoc` | writes the widths table of `doc/flops.rst` and `doc/img/acff_1_least_greatest.png` from the last `make plans` |
| `.venv/bin/python -m hatch_sizer.write tgff_1 acff_1 acssff_1` | the write check of the flops' schematics at tt and ss, with the width margins |
| `signoff sim signoff/hatch.toml write` | the write bench on the extracted flops, without judging it |
| `signoff sim signoff/hatch.toml flops -j 2`, then `.venv/bin/python -m hatch_sizer.comparison build/signoff/hatch.sim.flops/spec/flops` | the flops bench at tt and ss, then the comparison table of `doc/flops.rst` and `doc/img/flops_energy.png` from it |

The committed generated files (`cells/<cell>/<cell>.tcl`, `cells/<cell>/<cell>.cdl`, `lef/*.lef`, `platform/make_tracks.tcl`, `lib/*.lib`, `verilog/*.v`) must equal what the build writes, which `signoff run` checks through its `[[rebuilt]]` entries. After changing a plan, a size vector or the template, run `make views` and commit the result.

## Documents

- `doc/template.rst`: the row template and the values that pass.
- `doc/flops.rst`: the three flops, their write check, layout figures, the flops bench beside the kit's flops, and transistor counts.
- `doc/characterisation.rst`: how the Liberty is measured, its main figures, and the kit's cells as a reference.
- `doc/block.rst`: the test block, its flow and what it found.
- `doc/loop.rst`: the sizing loop's evaluation of a candidate, its validity rules, figures and log, the rerun bench, the search and the selector; `doc/loop/<cell>.rst` are the run reports.
- `doc/study/issue7_cases.rst`: schematic runs on a slow falling clock and on mismatch.
- `doc/design_review.rst`: the review table of the architecture and of later changes to it.
