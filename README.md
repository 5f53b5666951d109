# ember-keep

ember-keep is a radiation-hardened cell library for IHP SG13G2 at 1.2 V, built on the thin-oxide devices `sg13_lv_nmos` and `sg13_lv_pmos`. It serves the digital periphery of a pixel read-out chip. Storage cells are DICE latches and flip-flops, which keep their state after a hit on any single node. The hit-OR tree is built from wide domino OR gates whose delay must not depend on which pixel fired.

Every cell sits in one row of 14 Metal1 tracks (5.88 um) on its own site, `ek_site`, with a closed tie ring around each NMOS and PMOS group. The row is described in doc/template.rst. Layouts are generated: Python writes Magic Tcl, Magic draws and writes GDS and LEF in batch, and nothing is drawn by hand. Our own ngspice characteriser turns the extracted netlists into Liberty (`lib/`) and Verilog (`verilog/`) at tt and ss, as doc/characterisation.rst describes. OpenROAD places and routes a small hit-OR block from the row cells at every `make`, and signoff checks its GDS (doc/block.rst).

## Commands

```
make          # virtual environment, every cell drawn, extracted and characterised, the block routed
make test     # make, then pytest, the kit's KLayout LVS, signoff and the pending list
```

`make test` needs the installed command `signoff`, the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` a run ends in `SIGNOFF OPEN`, which lists them. It also needs Magic, ngspice, KLayout, netgen, OpenROAD, OpenSTA, Yosys, Icarus Verilog, Python 3.11 and the IHP kit under `$PDK_ROOT`, `$PYTHON_EXE` for the kit's KLayout LVS, and `$FLOW_HOME` for the flow's `util/def2stream.py`, which merges the routed block's GDS. `make lib` characterises again on `JOBS` workers (default: every core).

## Cells

| Cell | Function | State |
|---|---|---|
| `ek_inv_2` | `Y = !A` | drawn, DRC, LVS, abutment and LEF clean; Liberty and Verilog at tt and ss pass logic, liberty and arcs; routed in the hit-OR block |
| `ek_tap_1` | none, one site of solid tie diffusion | drawn, DRC, LVS, abutment and LEF clean; area-only Liberty; row `supply_tap` met with 0 pA at tt and ss in `signoff run signoff/ember_keep.toml`; ends the rows and fills the gaps of the hit-OR block |
| `ek_dice_dlhq_1` | latch, transparent while `GATE` is high, DICE storage with a group of nets per node | drawn, DRC, LVS, KLayout LVS, abutment, LEF and PEX clean; least pair spacing 2.000 um against 2.0 um (row `pair_spacing_dlhq` met); not characterised yet, so no Liberty or Verilog and not yet in the hit-OR block (doc/dice_latch.rst) |
| `ek_dice_dfrq_1` | flip-flop on the rising `CLK` edge, reset by `RESET_B` low | not built |
| `ek_dor4_foot_1` | `X = CLK & (A \| B \| C \| D)`, footed domino | drawn, DRC, LVS, KLayout LVS, abutment and LEF clean; Liberty and Verilog at tt and ss pass logic, liberty and arcs; routed in the hit-OR block; its noise, hold and spread rows wait for the domino benches |
| `ek_dor4_fdst_1` | `X = CLK & (A \| B \| C \| D)`, FDSTDL domino, stack from `DYN` to `VSS` | as `ek_dor4_foot_1` |

cells.toml holds the whole catalogue, and `signoff/pending` lists what is not built yet.

## Area

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) | Ratio |
|---|---|---|---|---|---|
| `ek_inv_2` | 5 | 14.112 | `sg13g2_inv_2` | 7.26 | 1.94 |
| `ek_tap_1` | 1 | 2.822 | | | |
| `ek_dor4_foot_1` | 12 | 33.869 | `sg13g2_or4_1` | 14.515 | 2.33 |
| `ek_dor4_fdst_1` | 13 | 36.691 | `sg13g2_or4_1` | 14.515 | 2.53 |
| `ek_dice_dlhq_1` | 73 | 206.035 | `sg13g2_dlhq_1` | 30.845 | 6.68 |

The areas are the figures `CELL.area_um2` of `signoff run signoff/ember_keep.toml`. The taller row and the tie rings cost the difference, and in the latch the 2.0 um between its four node groups and its routing (doc/dice_latch.rst). Reserved column 12 falls in the last site of `ek_dor4_fdst_1`, where the right edge strip serves it, and that site holds only the rail, middle and edge strips (doc/template.rst).

## Timing

| Cell | Corner | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Input capacitance (fF) | Leakage (pW) |
|---|---|---|---|---|---|---|---|
| `ek_inv_2` | tt, 1.20 V, 25 C | 238.7 | 223.2 | 172.7 | 142.2 | 7.14 | 116 |
| `ek_inv_2` | ss, 1.08 V, 125 C | 305.0 | 286.6 | 226.3 | 186.6 | 6.90 | 607 |

| Cell | Corner | `A` to `X` rise (ps) | `CLK` to `X` rise (ps) | Precharge, `CLK` to `X` fall (ps) | `X` rise slew (ps) | `X` fall slew (ps) | `A`, `CLK` capacitance (fF) | Leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| `ek_dor4_foot_1` | tt, 1.20 V, 25 C | 288.1 | 239.8 | 578.9 | 170.3 | 401.9 | 1.20, 4.78 | 169 |
| `ek_dor4_foot_1` | ss, 1.08 V, 125 C | 411.4 | 367.2 | 869.9 | 263.3 | 676.1 | 1.17, 4.59 | 738 |
| `ek_dor4_fdst_1` | tt, 1.20 V, 25 C | 291.5 | 245.0 | 618.5 | 172.5 | 426.9 | 1.20, 5.01 | 171 |
| `ek_dor4_fdst_1` | ss, 1.08 V, 125 C | 416.3 | 374.8 | 917.0 | 266.7 | 706.6 | 1.18, 4.82 | 748 |

Delays and 20-80% slews are read from `lib/ember_keep_tt_1p20V_25C.lib` and `lib/ember_keep_ss_1p08V_125C.lib` at the middle of the grid (0.3294 ns input slew, 64.8 fF load), as `make lib` wrote them. Leakage is the mean over every input state. A domino gate's `X` rises through an input while `CLK` is high, or through `CLK` with one input high, and falls only in precharge, with every input held high (doc/domino.rst).

## Targets

| Figure | Target |
|---|---|
| Clock-to-Q skew of each DICE cell, abs(tCQ rise - tCQ fall) over their mean | at most 10% |
| OR input spread of each domino OR, largest less least input-to-`X` delay over their mean | at most 5% |

Both are taken on nominal devices, without device mismatch, at 96.6 ps input slew, and are the worst over loads from 1 to 108 fF. The full specification is `signoff/ember_keep.limits.toml`.
