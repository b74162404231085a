# Colser

Colser is a library of upset-hardened standard cells and column slices for the IHP SG13G2 process, and the generator that draws them. You give the generator a CDL transistor netlist and a short generator input, and it writes the GDS, the LEF and a layout report. Every signal in the hardened path travels as a redundant pair (A1 and A2, Y1 and Y2), and every gate that receives a pair floats while the two copies differ, so that a single particle hit cannot pass an error on.

The design rules, the template and the limits are given in `doc/spec.md`. The review of the plan and the tests that cover each of its findings are listed in `doc/design_review.rst`.

## Setting up

From a clone of the repository, two commands build and check everything:

```
make
make test
```

`make` creates a Python environment in `build/venv` from the `python3` on `PATH`, installs the `colser` package and its dependencies there, draws every cell into `build/`, extracts it with `signoff extract`, characterises it and writes its Liberty and Verilog views. `make test` also places and routes the block, runs the unit tests, runs `signoff run signoff/colser.toml` and writes the datasheets. Every step of both commands runs the environment's Python, and so do the benches and planted-fault builds that `signoff` starts, so nothing is installed outside the clone.

## Tools

The flow needs these tools on `PATH`, and the kit in `$PDK_ROOT/ihp-sg13g2`.

| Tool | Used for |
|---|---|
| Python 3.11 with gdstk, numpy, pytest and klayout | The generator, the layout report and the unit tests. The `klayout` module reads the GDS back for the report. |
| KLayout | The kit's DRC deck, run by `signoff` |
| Magic and Netgen | Extraction and LVS, run by `signoff` |
| ngspice | Benches and characterisation |
| OpenROAD, OpenSTA (`sta`), Yosys and OpenROAD-flow-scripts in `$FLOW_HOME` | The routed block, the Liberty checks and the skew bench |
| Icarus Verilog | Simulation of the Verilog views |
| `signoff` | Sign-off of the library. Only a run whose last line is SIGNOFF PASS is signed off. |

All Python packages are served by PyPI under the names above, and `make` installs them from `pyproject.toml` into `build/venv`. The EDA tools and `signoff` come installed on the machine, and `.ci/run` stops with a message when one of them is missing.

## Generating a cell

```
build/venv/bin/python -m colser.generate hzinv_1
```

The generator reads `cells/CELL.cdl` and `cells/CELL.toml` and writes `build/gds/CELL.gds`, `build/lef/CELL.lef` and `build/report/CELL.json`. It draws rectangles only, and every rectangle comes from the rule table in `colser/layout/rules.py` and the template in `colser/layout/template.py`.

The generator input holds no geometry.

| Key | Meaning |
|---|---|
| `cell` | The cell name, equal to the subcircuit name |
| `kind` | `row` for a cell on CoreSite, `slice` for a block that only stacks into columns, `block` for a cell that does not fit a row and is placed as a macro |
| `tracks` | Height in 0.42 um tracks: 9 for a row cell, and for a block or slice the tallest height the generator may use, at least 9 |
| `variant` | Pin variant of a slice (`a`, `b` or `through`) |
| `pairs` | The redundant node pairs, copy 1 first. The upset benches judge a flip on them, and a cell that the specification's spaced-node table does not list keeps them apart |
| `unpaired` | For a cell without redundant pairs, the reason, in words. A cell must give either `pairs` or `unpaired`. |
| `pins` | Optional trunk track number for a port |

The stages run in this order:

| Stage | Module | Does |
|---|---|---|
| Read | `netlist.py`, `cellinput.py` | Parses the CDL, flattens subcircuits and checks device, port and pair names |
| Fold | `fold.py` | Splits each transistor into the fewest fingers that fit its row, the last finger taking what the 5 nm grid leaves, and gives the N and P device of one gate the same count. A finger under a pad on the middle gate row takes up to 0.96 um (N) and 1.24 um (P) in a 9-track cell, one under a split gate 0.56 um and 0.98 um |
| Order | `order.py` | Finds the gate order within each group of devices joined by diffusion that shares the most diffusion in both rows, with a new strip wherever a finger would be a notch between wider ones, and searches the order, mirroring and pass-gate pairing of the groups. Neighbouring pass-gate columns whose selects swap share their crossed gate through a poly jog |
| Count | `order.py` | Splits each net into wires between its neighbouring pins, gives each wire the tracks that both its pins can reach and that no other net's crossing strap, gate contact or forced band strap blocks on the way, and at every cut matches the wires over it to the tracks, one track each. A port with one pin counts as a Metal2 stub over the cuts beside it. It stops before routing, naming the first cut where a wire finds no track, or a wire that no track serves |
| Route | `route.py` | Routes each net as a chain of wires between its pins, left to right. Each wire takes a Metal2 trunk or a Metal1 run along a band track, and the net changes track (a dogleg) at a pin whose Metal1 reaches both. A source or drain strap reaches the trunks over its own row and stretches into the gate band, a strap that crosses the band reaches every track, and a gate pad stretches up or down from its gate row to any of the six trunks. Every port gets a Metal2 pin. The nets are routed by negotiation (see below) |
| Place | `place.py` | Places gates, contacts and pads left to right at the least distance that every rule and every row of the spaced-node table allows. A row keeps the named diffusions apart diagonally where they lie in different rows, and other devices may stand between them |
| Draw | `draw.py` | Adds diffusion, rails, taps, wells, implants, trunks and labels and writes the GDS |
| Report | `report.py` | Reads the GDS back and measures every spaced-node row between exactly the diffusions it names, the size and the metal |
| LEF | `lef.py` | Writes the abstract from the drawn pins and obstructions |

The order, count and route run as a search at each height, from 9 tracks up to the input's `tracks`, and the generator stops at the least height where an order routes. An order places every group of the cell, mirrors any of them and pairs the pass gates of a group by gate, by source and drain or not at all. Where the cell has no more than 3000 such orders, every one is counted. Otherwise the search climbs from the default order and then from random starts (seed 2026, 150 steps a climb), swapping, moving or mirroring one group or pairing it another way, and keeps a step that does not raise the nets beyond their tracks over all cuts, a spaced pair that the gates between them hold too close, or the estimated width. It stops after 3000 orders counted. The orders that pass the count are routed in the order of their estimated width, at most 60 of them, and the narrowest of the first 12 that route and place is drawn. The estimate places the gate columns at their contacted, series and strip-break pitches and pushes them apart where the spaced-node table asks. `build/report/CELL.json` records under `search` the height, the orders counted, the counts passed, the orders routed, the routes found and their widths, and the same figures for each lower height tried; the crossed pass-gate pairs stand under `jogs`.

The router works in rounds. In each round it rips up every net in turn, widest first, and routes it again along the cheapest chain of tracks. The cost counts Metal1 that comes within M1.b of another net's metal in the next column (8 each, because the compaction then pushes the columns apart), Metal2 that ends within two positions of another net's Metal2 on the same track (8), metal stretched beyond a pad or strap (2, or 6 out of the band), a change of track (2) and a wire on Metal2 (1). Metal that another net already holds costs a price that starts at 4 and grows by 1.4 times each round, and every place where two nets still clash at the end of a round costs 1 more in every later round. The route stands when a round ends with no clash. The router gives up after 40 rounds, or after 12 rounds without fewer clashes, and names the first place where nets still meet. A gate pad is only as large as its contact needs where a run meets it, and grows to the area rule on its own row otherwise. Metal2 shorter than the area rule is lengthened into the free room of its track after the compaction, and a route whose Metal2 finds no such room is dropped. `build/report/CELL.json` lists each net's wires under `routes` and the pins at which a net changes track under `doglegs`.

A cell that fails any stage stops with a one-line error, and its earlier GDS, LEF and report are removed from `build/`. A cell that fails before the drawing writes nothing. A drawn cell that fails the report keeps its GDS, LEF and report under `build/rejected/`, which no later step reads, so that you can look at what was drawn.

## Generator cases

`tests/cases/cells` holds cells of gate classes that the library cells do not use, written as 9-track row cells. `make cases` draws them into `build/cases/`, and `signoff run signoff/cases.toml --only drc,lvs,lef,abutment` checks them. A case that the generator cannot draw stays in both lists as a listed miss: a row `generate:CELL` in `signoff/pending` whose reason is the generator's one-line error. `make cases` then prints the miss and passes, and fails when the error changes or when the case passes with its row still there. No case is such a miss at present; `buflatch_case` was one until the order search drew it.

The areas come from the reports (`build/report/CELL.json`) of the timed generator runs described below the table, and the CI run draws the same cells again. The kit cell is the nearest one of the same function; only the NAND2, AOI21, inverter and buffer rows use the kit cell's own device sizes, and the other kit cells are built from other circuits. The ratio is a figure, not a limit.

| Cell | Class | Size (um) | Area (um2) | Fingers from devices | Nearest kit cell | Kit area (um2) | Ratio | Generator time (s) |
|---|---|---|---|---|---|---|---|---|
| hzinv_1 | HZ inverter | 4.80 x 3.78 | 18.14 | 8 from 8 | none of this function |  |  | 0.54 |
| hzlat_1 | HZ latch, row cell | 16.80 x 3.78 | 63.50 | 32 from 32 | none; sg13g2_dlhq_1 is the unhardened latch | 30.84 | 2.06 | 21.26 |
| hzdff_1 | HZ flip-flop, 11-track block | 25.44 x 4.62 | 117.53 | 56 from 56 | none; sg13g2_dfrbp_1 is the unhardened flip-flop | 52.62 | 2.23 | 491.67 |
| nand2_case | NAND2 at 0.50/0.70 um | 1.92 x 3.78 | 7.26 | 4 from 4 | sg13g2_nand2_1 (0.74/1.12 um) | 7.26 | 1.00 | 0.34 |
| nor2_yfirst_case | NOR2 at 0.50/0.90 um | 1.92 x 3.78 | 7.26 | 4 from 4 | sg13g2_nor2_1 (0.74/1.12 um) | 7.26 | 1.00 | 0.47 |
| hzinv_cross_case | HZ inverter, crossing outputs | 3.84 x 3.78 | 14.52 | 8 from 8 | none of this function |  |  | 0.51 |
| nand2_kit_case | NAND2 at kit sizes | 1.92 x 3.78 | 7.26 | 4 from 4 | sg13g2_nand2_1 | 7.26 | 1.00 | 0.48 |
| aoi21_case | AND-OR-invert at kit sizes | 2.40 x 3.78 | 9.07 | 6 from 6 | sg13g2_a21oi_1 | 9.07 | 1.00 | 0.49 |
| inv4_case | 4x inverter at kit sizes | 3.84 x 3.78 | 14.52 | 8 from 2 | sg13g2_inv_4 | 10.89 | 1.33 | 0.45 |
| buf4_case | clock buffer at kit sizes | 5.28 x 3.78 | 19.96 | 12 from 4 | sg13g2_buf_4 | 14.52 | 1.37 | 0.78 |
| inv16_case | 16x inverter at kit sizes | 11.52 x 3.78 | 43.55 | 30 from 2 | sg13g2_inv_16 | 34.47 | 1.26 | 0.64 |
| celem_case | C-element with 0.30 um keeper | 4.32 x 3.78 | 16.33 | 8 from 8 | none of this function |  |  | 0.61 |
| tgmux2_case | pass-gate multiplexer | 5.28 x 3.78 | 19.96 | 10 from 6 | sg13g2_mux2_1 (12 static devices) | 18.14 | 1.10 | 2.76 |
| tglatch_case | pass-gate D latch | 5.76 x 3.78 | 21.77 | 10 from 10 | sg13g2_dlhq_1 (18 devices) | 30.84 | 0.71 | 1.13 |
| cinvlatch_case | clocked-inverter D latch | 6.24 x 3.78 | 23.59 | 12 from 12 | sg13g2_dlhq_1 (18 devices) | 30.84 | 0.76 | 1.9 |
| xortg_case | pass-gate exclusive OR | 4.80 x 3.78 | 18.14 | 8 from 8 | sg13g2_xor2_1 (10 static devices) | 14.52 | 1.25 | 1.21 |
| buflatch_case | D latch with buffered inputs | 9.12 x 3.78 | 34.47 | 18 from 18 | sg13g2_dlhq_1 | 30.84 | 1.12 | 9.91 |

A gate shared by its N and P fingers has its pad on the middle gate row, where a finger takes up to 0.96 um (N) and 1.24 um (P), so the kit's 1x sizes take one finger each and `aoi21_case` is as small as sg13g2_a21oi_1. Pass gates paired by their source and drain nets split their gates onto the low and high rows, whose fingers take 0.56 um and 0.98 um, so the pass gates of the multiplexer take two fingers each. The latch and the exclusive OR are narrowest with their pass gates paired by gate net, and keep one finger a device. What dominates the rest of the excess is the strap that joins an N and a P drain across the band, because it must keep M1.b from the gate pads beside it. In `inv4_case` the gates stand 0.91 um apart across each such strap and 0.52 um apart across a supply contact.

The generator times are the wall time of one `python -m colser.generate` command per cell, Python start and layout report included, run on 2026-12-23 on the 8-core machine of the CI run below, one command at a time. hzdff_1's time is that of its own command, run while other jobs shared the machine. hzlat_1, hzdff_1 and buflatch_case have more orders than the search counts, so each counts 3000 orders at every height it tries, and hzdff_1 tries 9, 10 and 11 tracks, counting and routing 60 orders at each of the first two. `make cells` and `make cases` draw the cells in parallel, one process a cell.

## Layout report

`build/report/CELL.json` gives the size, the area, the cut counts, the route of every net, the metal area and, for each row of the specification's spaced-node table, the least edge-to-edge distance between exactly the diffusions that the row names. The nets are named by comparing the extracted layout with the CDL. The limit is read from the row "Redundant pair distance" of `doc/spec.md`. A cell that the table does not list is measured on the pairs of its generator input, between all their diffusions. A row whose node has no diffusion in the cell (GATE1 in hzlat_1) is printed as not measured, with the reason. The command fails when a row is closer than the limit, when the layout does not match its netlist, or when nothing was measured and the generator input gives no `unpaired` reason. Each reason is listed under `problems`.

```
build/venv/bin/python -m colser.report hzinv_1
```

The report also records, with no limit, the least distance between copy-1 and copy-2 diffusions of different stages and the two nets that give it. In hzlat_1 it is 3.275 um, between nq3 and D2. hzinv_1 has one stage and records none.

## Views

Each cell has these views besides its GDS and LEF.

| View | Path | Written by |
|---|---|---|
| Logic | `cells/CELL.logic.toml` | the source: inputs, a description of every port, each output's Liberty function and three-state condition, and for a latch (`[latch]`) or a flip-flop (`[flop]`) its state names and its enable or clock and data copies |
| Liberty | `lib/colser_tt.lib`, `lib/colser_ss.lib` | `python -m colser.characterise CELL` |
| Verilog | `verilog/CELL.v` | `python -m colser.verilog CELL`, with specify delays from the tt Liberty file at 0.1 ns and 5 fF |
| Datasheet | `doc/datasheets/CELL.md` | `python -m colser.datasheet CELL`, after a `signoff run` |

A datasheet starts with the ports, then gives the size, pin capacitances, delays, setup and hold, leakage beside the nearest kit cells, the critical charge of every struck net at each corner (read from `build/upset/`, for cells with an upset bench) and the specification rows of the cell's own benches.

The characteriser reads the netlist that `signoff extract signoff/colser.toml` writes to `build/extracted/`, takes the corners from `signoff/colser.limits.toml`, and runs ngspice on a pool of one worker per core, each in its own folder under `build/characterise/`. Every ngspice process uses one thread. The characteriser and the benches run ngspice through one runner, `colser.spice.run_ngspice`, which voids a run that exits non-zero or whose log has a line with error, fatal, aborted or "too small" in it. The characteriser then also refuses a data file that is missing, empty, short of a column or holds a value that is not a finite number. The arcs follow from the logic: every single-input edge from every input state is a combinational arc, an enable or a disable of each output. For a latch or a flip-flop, the copies of each pair move together on one ramp. A data edge while the latch is open is a combinational arc, an enable edge that opens it on a new value is a rising_edge arc, and the setup and hold against the falling enable edge are found by bisection. A flip-flop has one kind of arc, the rising clock edge that captures a new value, and its delay arcs and its setup and hold trials share the history before that edge that the specification's section on setup and hold of latches and flip-flops gives. Each output has an arc from every copy of the pair that moves it, and each data copy is constrained against every copy of the clock or enable, because an output copy moves only when both copies have moved. The run with the pair together gives all of them the same table, the timing tool adds the skew between the copies, and an output's switching energy is shared equally among its arcs. The measurement rules are those of the specification's Characterisation section. The Liberty files go to `build/lib/` and the Verilog to `build/verilog/`. `make refresh` copies the built LEF, Liberty and Verilog over the committed ones after a deliberate change, and `signoff` compares them in its `rebuilt` check.

`python -m colser.skew CELL` (the stage skew of `make test`, for hzdff_1 and hzlat_1 at tt) compares what OpenSTA predicts from the Liberty view with ngspice on the extracted cell while one copy of a pair is late by 50, 100 or 200 ps, in both orders. For each case it writes a one-instance netlist and an OpenSTA script with a single clock on both clock pins, the late copy given as clock latency or as a later input delay, 0.1 ns input slews and 5 fF on the outputs. ngspice drives the same straight ramps. The delay is taken from CLK1 (GATE1) to Q1 at half VDD, and the setup is the least lead of D1 before CLK1 at which Q1 and Q2 both take the new value, found by 12 bisection rounds as the characteriser finds it. The run with the copies together is the cross-check of the bench against the Liberty tables, and `tests/test_skew.py` compares OpenSTA's figures with the sum of the tables and the skew that the test itself takes from the Liberty file. The comparison goes to `build/skew/CELL_tt/comparison.md`. In the clean-clone CI run of 0081f14 on 2026-12-24 it gave, for the rising output or data edge (ps):

| Case | 0 | 50 | 100 | 200 |
|---|---|---|---|---|
| hzdff_1 CLK1 to Q1, CLK2 late, OpenSTA / ngspice | 432.7 / 436.9 | 482.7 / 481.6 | 532.7 / 531.3 | 632.7 / 631.3 |
| hzdff_1 CLK1 to Q1, CLK1 late | | 432.7 / 412.0 | 432.7 / 405.0 | 432.7 / 404.7 |
| hzdff_1 D1 setup to CLK1, D2 late | 163.5 / 151.7 | 213.5 / 194.4 | 263.5 / 245.7 | 363.5 / 346.5 |
| hzdff_1 D1 setup to CLK1, CLK2 late | | 163.5 / 138.7 | 163.5 / 136.6 | 163.5 / 135.6 |
| hzlat_1 GATE1 to Q1, GATE2 late | 291.7 / 291.8 | 341.7 / 338.9 | 391.7 / 392.0 | 491.7 / 494.4 |
| hzlat_1 GATE1 to Q1, GATE1 late | | 291.7 / 281.4 | 291.7 / 283.0 | 291.7 / 284.4 |

Over all 54 cases, including the falling edges, OpenSTA is at most 4.2 ps below ngspice (hzdff_1 CLK1 to Q1, copies together) and at most 36.5 ps above it (the setup of a falling D1 with CLK1 200 ps late). The delays with the other copy late follow the skew within 3 ps on rising outputs and within 24 ps on falling ones, because the output moves once both copies have moved. With the copy of the measured pin late, the output starts from a half that has already switched and comes up to 28 ps early. The setup tables are taken at 0.5 fF with a 1 ns judging time, so they lie 11.8 and 12.8 ps above the bench's 5 fF figures with the copies together, and OpenSTA's setup is never below ngspice's. hzlat_1's setup is not compared, because OpenSTA checks a latch's data by time borrowing against its opening edge, so its report has no setup figure of the same kind.

`python -m colser.settled benches/hzdff_settled.toml` (the stage settled of `make test`) measures hzdff_1's hold at tt and ss, for both data edges at data and clock slews of 0.02/0.02, 0.2/0.02 and 0.2/0.2 ns, and its clock-to-Q delays of both outputs at 0.02 ns and 0.5 fF, on the extracted cell, and compares each with every table of `build/lib/colser_CORNER.lib` that holds it, one per data or output copy and clock copy, within 5 % of the ngspice figure or 2 ps. Its decks are its own, with trapezoidal steps of at most 2 ps where the characteriser runs gear under a 20 ps cap, and they give the data a history of their own: a first clock pulse at 0.1 ns, the data at the level that stands before the measured edge from 1 ns, and that edge 5 ns after the data settles (the rows file's `settle_ns`). The hold is searched by the specification's rule. The table goes to `build/settled/hzdff_1/comparison.md`, and the stage fails when a figure is outside the limit or a run or a table is missing. `tests/test_settled.py` tests the rows file, the search, the decks, the table lookup and the limit, and requires the figures on which the Liberty files of 44bd4de missed the limit to fail. In the clean-clone CI run of 0081f14 on 2026-12-24 all 20 figures were within the limit. The largest difference was 4.0 ps, CLK1 to a rising Q1 at tt (ngspice 359.5 ps, Liberty 355.5 ps), and no hold differed by more than 0.7 ps.

The charge that the upset bench injects is checked on every test run. `tests/test_pulse_charge.py` runs `benches/crosscheck/pulse_charge.sp`, a deck that drives the pulses of the bench into a node held at 0 V and integrates the current with `meas integ`, and compares each charge with a hand calculation. The double exponential must lie within 0.5 % of it at the 10 ps step of the bench and within 0.01 % at a 1 ps step, and each rectangle within 0.1 %. The test also requires the sources, shapes, steps and run lengths of the deck to equal those that the bench writes. In the unit-test run of 2026-12-23 the 1000 fC double exponential gave 997.8 fC at the 10 ps step and 999.995 fC at a 1 ps step, and the 50, 500 and 5000 ps rectangles gave 1000, 5500 and 50500 fC, because their 50 ps edges add 500 fC each. The critical charge is compared with a second simulation on every test run. `tests/test_qcrit_crosscheck.py` runs the bench's bisection on qint, the storage node of the kit's sg13g2_dlhq_1, at tt in both stored states, and runs `benches/crosscheck/dlhq_qcrit_sweep.sp`, a separate deck that raises the charge in 0.02 fC steps until the latch flips. The bisection must lie within 1 % of the sweep's first flipping charge. In the unit-test run of 2026-12-22 the bisection gave 11.19 fC (stored 1) and 17.47 fC (stored 0), and the sweep held at 11.12 and 17.42 fC and flipped at 11.14 and 17.44 fC.

`tests/test_crosscheck.py` compares the figures that `signoff` does not simulate again (disable delays, the pin capacitance of three-state outputs, switching energy and the leakage of the floating states) and one enable delay with hand-written decks in `benches/crosscheck/` and with hand estimates.

## Routed block

`make block` places and routes `flow/colser_block.v` with OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform and writes everything under `build/block/`. A PRBS7 source drives a pair of kit flip-flops, whose outputs pass through three hzinv_1 to a second pair, through hzlat_1 to a third, and through a shift register of two hzdff_1 (`flop0` and `flop1`). The latch is open while the clock is low, and each gate copy has its own kit inverter. Each clock copy of the flip-flops has its own kit buffer (`clock_copy1` drives CLK1 of both, `clock_copy2` CLK2). The block is timed at the tt and ss corners from the Liberty files in `build/lib`, or in the folder that `COLSER_LIBERTY` names, and hzinv_1, hzlat_1 and hzdff_1 are kept out of synthesis. The flow stops before OpenROAD starts when either Liberty file lacks one of them, so `make block` needs the characterised hzdff_1.

`fault` is set when any of these checks fails, and stays set until reset.

| Stage | Compared with | Fails when |
|---|---|---|
| Capture pair, after the three hzinv_1 | The launched bit, one cycle later | The copies differ, or the bit was not inverted |
| Held pair, after hzlat_1 | The launched bit, one cycle later | The copies differ, or the bit differs |
| `flop0` and `flop1` | `expected`, the launched bit delayed one and two cycles in kit flip-flops | The copies differ, or Q1 differs from `expected` |

hzdff_1 has no reset, so a flip-flop is judged only once `valid`, a two-bit register that resets low and shifts in ones, shows that it holds a bit launched after reset. `tests/test_block.py` runs the block in Icarus Verilog with stand-ins of hzdff_1 and of the kit cells from `tests/cases/block/`, and with no clock edge during reset, so that both hzdff_1 start unknown. fault must stay low for 254 cycles with both flip-flops unknown at first and with either of them starting with unequal copies. It must rise for either flip-flop stuck at 0 in both copies and for either with copy 2 stuck at 0, and must not stay low when `flop1` is judged a cycle early.

### Placement and power

hzinv_1 and hzlat_1 are row cells on the kit's CoreSite, and the placer places them like any kit cell, with no fixed position and no halo. The latch keeps its instance name `latch`. hzdff_1 is a block 4.62 um tall, so its rails cannot lie on the row followpins, and the ORFS macro placer (`rtl_macro_placer`) places both instances, with no fixed position. `flow/tapcell.tcl` then cuts the rows 1.44 um beside each macro and 1.68 um above and below it, so that no cell stands where the macro's rails, well and taps reach beyond its outline, and the Metal5 pads of the vias on its rails keep M5.b from those on the followpins. It also drops every row segment that reaches neither side of the core and is narrower than 22.36 um, because such a segment between two macros can miss the straps of a net.

`flow/pdn.tcl` lays the platform's grid with its TopMetal1 straps 20.16 um apart instead of 75.6 um (`COLSER_STRAP_PITCH` in `flow/config.mk`), and a macro grid joins the Metal1 rails of every hzdff_1 to the TopMetal1 straps above it. The strap pitch plus the 2.2 um strap width is less than the 25.44 um width of hzdff_1, so a whole VDD strap and a whole VSS strap cross its rails wherever it lies. The core is at least 54 um tall because the grid's TopMetal2 straps need that much (see `flow/config.mk`).

The timing-driven global placement removes every buffer that is not marked, and clock tree synthesis stops on a marked one. `flow/keep.tcl` therefore marks `clock_copy1` and `clock_copy2` after the floorplan, and `flow/release.tcl` clears the mark before clock tree synthesis.

`flow/check.tcl` stops the build when one of the explicit instances (the six kit flip-flops of the pairs, the three hzinv_1, `latch`, `flop0`, `flop1` and the two clock buffers) is lost, or when `check_power_grid` finds a shape or a supply pin of VDD or VSS that the grid does not reach. `signoff` checks in `[routed]` that `build/block/6_final.gds` holds hzinv_1, hzlat_1 and hzdff_1 as now drawn and passes DRC and LVS.

`make -C flow sweep`, run after `make block`, tests the grid away from the placement that the macro placer chose. It reads the floorplan with the macros placed (`build/block/2_2_floorplan_macro.odb`) and moves `flop0` over the whole width of the core in 0.24 um steps and over two rows in 0.42 um steps, in each of the orientations R0, MX, MY and R180. At every position it cuts the rows and lays the grid with the flow's own scripts and runs `check_power_grid` on both nets. `flop1` stays where it was placed, and this core is too narrow for two hzdff_1 side by side, so the sweep does not reach the dropped row segments. The unit tests sweep one row in R0 on a floorplan of one hzdff_1 (`tests/cases/block/floorplan.tcl`), which must pass at the flow's pitch and fail at a pitch of 25.68 um.

### Reports and figures

After the build, `flow/check.tcl` prints the die, the core, the cell count, the utilisation and where the placers put `latch`, `flop0` and `flop1`. It writes the routed wire length and the Metal2 count to `build/block/metal2.txt` as well. The wire length is the centre-line length of every routed net except VDD and VSS, clock included, which is how the detailed router measures its own figure. For every master in the block, the Metal2 pin and obstruction shapes of its LEF are counted and multiplied by its instance count. The sums are given separately for the Colser cells and the kit cells (`sg13g2_*`), so you can see how much Metal2 the router had to avoid inside the Colser cells. The build fails when the odb, one of the three Colser cells or the master of an instance is missing, or when a master is neither a Colser nor a kit cell.

These are the figures of `make block` in the clean-clone CI run of aa60f5e (see CI), on 2026-12-23, where `signoff` passed the routed check on its output. The sweep was run on the output of `make block` on commit 133d746, which read a development Liberty of hzdff_1 and in which the macro placer put `flop0` and `flop1` at the same positions as in the CI run. It checked 8712 positions of `flop0` and found no loose shape or pin, in 1.57 min wall (1.57 CPU min).

| Instance | Cell | Position (um) | Orientation |
|---|---|---|---|
| `latch` | hzlat_1 | 21.120, 60.480 | MX |
| `flop0` | hzdff_1 | 32.495, 48.930 | MX |
| `flop1` | hzdff_1 | 32.495, 40.950 | MX |

| Figure | Value |
|---|---|
| Die | 89.76 um x 94.50 um |
| Core | 54.24 um x 56.70 um (15 rows, cut into 20 around the two hzdff_1) |
| Cells | 70, or 201 with fill and decap |
| Cell area | 1697.5 um2 |
| Core utilisation | 55.2 % |
| Routed wire length | 1708.5 um over 75 nets |
| Metal2 shapes of hzinv_1 | 10 per instance, 30 in 3 instances |
| Metal2 shapes of hzlat_1 | 41 per instance, 41 in 1 instance |
| Metal2 shapes of hzdff_1 | 73 per instance, 146 in 2 instances |
| Metal2 shapes of the Colser cells | 217 in 6 instances |
| Metal2 shapes of the kit cells | 0 in 195 instances |
| Wall time of `make block` | 0.89 min (1.70 CPU min) |

None of the kit cells that the block uses has a Metal2 shape in its LEF, so every Metal2 blockage inside a cell belongs to a Colser cell. The 73 shapes of hzdff_1 are the 7 Metal2 rectangles of its pins and the 66 of its obstructions in `lef/hzdff_1.lef`.

## Rule table

`colser/layout/rules.py` holds every SG13G2 value that the generator uses, keyed by the kit's rule name. To compare it with the kit's DRC deck, run:

```
python -m colser.deck
```

The command reads both decks that `signoff` runs, the main deck with its JSON values and the extra deck with its literal values, and fails on any rule that is missing or different.

## Sign-off

```
signoff run signoff/colser.toml
```

The configuration includes the locked limits in `signoff/colser.limits.toml`, which is a copy of the specification's lock and is never edited. A verdict of SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. That list also holds every cell, bench, fault and study of the plan that is not built yet, and CI prints it. No release is cut while it holds a row.

`signoff/cases.toml` runs the drawn checks on the generator cases from `tests/cases/cells` (see Generator cases), which exercise gate classes and routes that the library cells do not use yet.

## Cells

| Cell | Size | Area | Spaced nodes | Datasheet |
|---|---|---|---|---|
| hzinv_1 | 4.80 um x 3.78 um (10 sites), row cell | 18.14 um2 | Y1 to Y2: 2.002 um | `doc/datasheets/hzinv_1.md` |
| hzlat_1 | 16.80 um x 3.78 um (35 sites), row cell | 63.50 um2 | least 2.002 um over 90 measured rows (nq2 N to nq4 P) | `doc/datasheets/hzlat_1.md` |
| hzdff_1 | 25.44 um x 4.62 um (11 tracks), block | 117.53 um2 | least 2.000 um over 265 measured rows (sq3 to sq4, P, with the clock low) | `doc/datasheets/hzdff_1.md` |

The sizes come from `build/report/CELL.json`, and the checks from the CI run below. hzinv_1 and hzlat_1 pass every check of `signoff run signoff/colser.toml` in that run, hzinv_1 drifts 9.55 % (tt) and 9.18 % (ss) in hzinv_hold, and hzlat_1 shows no flip in the upset rows at either corner. hzdff_1 passes every check of its own (drc, lvs, lef, abutment, original, pex, logic, liberty, arcs and its three specification rows), and it is placed in the routed block (see Routed block). It routes at neither 9 nor 10 tracks (see the specification's Track count), so it is a block. For scale, the kit's sg13g2_dlhq_1 latch is 8.16 um x 3.78 um (30.84 um2), a TMR latch of three sg13g2_dlhq_1 with an sg13g2_xor2_1 and sg13g2_mux2_1 voter takes 125.19 um2 from the kit's LEF sizes, and sg13g2_dfrbp_1 is 13.92 um x 3.78 um (52.62 um2). hzlat_1 is 2.06 and 0.51 times the first two, and hzdff_1 2.23 times the flip-flop. `signoff` reports hzdff_1's area as 135.56 um2, the extent of its drawn shapes, which the well and the rails reach beyond the outline.

The hold bench `colser/benches/hold.py` (row hzinv_hold) runs under `signoff` once per corner and stops with a message when it is started outside `signoff`. The upset bench `colser/benches/upset.py` (rows hzlat_flips and hzlat_rect_flips) runs as `python3 -m colser.upset hzlat_1` under `signoff`, once per corner. It writes one row per net, stored state and direction of the strike to `build/upset/hzlat_1_tt.csv` and `build/upset/hzlat_1_ss.csv`, and prints its four figures, each miss, its ngspice run count and its wall and CPU time. A strike flips the cell when a storage pair of the generator input reads another value 10 ns after it, or its copies disagree. A strike that leaves every pair holding and moves only Q1 or Q2 is written as `output`, and it is neither a flip nor a miss. The bench writes its rows, and the datasheet reads them, through `colser/strikes.py`, which holds this rule, the columns below and the hit constants, so the figures flips, rect_flips and qcrit_bound and the datasheet's critical charge and rectangular hits cannot disagree.

| Column | Content |
|---|---|
| corner, state, node, push | The corner, the stored state, the struck net and the sense of the strike (up or down) |
| level_v | The net's level in the state, in V |
| peak_v | The net's highest (pushed up) or lowest (pushed down) voltage after the 1000 fC hit, in V |
| qcrit_fc, qcrit_bound | The least charge that flipped the cell, or 1000.00 with qcrit_bound 1 where 1000 fC did not flip it |
| hit_1000fc, rect_50ps, rect_500ps, rect_5000ps | Outcome of each hit: the flipped pairs (nq1/nq2) and `output` where Q1 or Q2 moved, or held |
| miss | yes where any of these hits flipped the cell |

`python3 -m colser.upset hzdff_1` runs the bench upset_hzdff (rows hzdff_flips and hzdff_rect_flips) on hzdff_1 in the same way, in its four states, and writes `build/upset/hzdff_1_tt.csv` and `build/upset/hzdff_1_ss.csv`. The bench runs one ngspice process per core that it may use, so `taskset` limits it under `signoff` as well. The two-node study `colser/benches/upset2.py`, which uses the same fixtures, is described in `doc/upset2/README.md`. CI runs its near form on the extracted hzlat_1 and hzdff_1 at tt in the stages upset2-near-hzlat and upset2-near-hzdff, and `make upset2-extracted` runs the full study of both extracted cells for review. `make upset2` runs the study on the schematics of hzlat_1 and hzdff_1. After a change of `cells/hzlat_1.cdl` or `cells/hzdff_1.cdl`, run it and replace the cell's rows of the specification's spaced-node table with those that `python -m colser.upset2 CELL --table doc/upset2/CELL_tt.csv` prints, since the unit tests compare both with the CDL. The schematic of hzdff_1 is checked by `benches/hzdff_function.sp`, run at tt by `tests/test_hzdff_function.py`. The deck clocks four rising edges with D moving while the clock is high and while it is low, and reads Q1, Q2 and every storage node of both latches at 14 moments between the edges, each at least 0.4 ns after the last edge. Every read must give the expected level in both copies, and a copy of the schematic whose slave is open on the wrong clock phase must fail. The planted fault `tests/faults/hzinv_plain_stack.patch` rewires the Y1 stack as a plain inverter on A1, and the faults check requires the logic check to catch it.

The schematic of hzxor2_1, which is not drawn yet, is checked by `benches/hzxor2_function.sp`, run at tt by `tests/test_hzxor2_function.py`. The deck places the cell twice for each of the 16 input states, with the inputs tied to the rails and 5 fF on each output. Both outputs of one instance are held high, and those of the other low, each through a 10 kOhm switch that opens 2 ns after the operating point, and the outputs are read until 12 ns. The level that each output must drive, or the fact that it floats, comes from `cells/hzxor2_1.logic.toml`.

| Output | Passes when |
|---|---|
| Driven (the 4 states in which both pairs agree) | it ends within 10 % of VDD of its level, from either precharge |
| Floating (the 12 states with a pair that differs) | it is within 10 % of VDD of its precharge rail 0.1 ns after the release, and then rises and falls by no more than 1 % of VDD in 9.9 ns |

The test also compares the drift of each floating output with the current that held it before the release, times 9.9 ns, over a capacitance that the test adds up from per-width junction, overlap and oxide figures taken from the kit's model parameters: the load, the junctions and overlaps of every drain on the output, and the stack nodes that on devices join to it. The two must agree within a factor of 1.5. A copy of the schematic whose X1 stage takes copy 1 alone, a plain exclusive OR of A1 and B1, must fail in exactly its 12 disagreeing states. In a run of `pytest tests/test_hzxor2_function.py` on commit 2be2e38, every driven output ended within 0.11 mV of its rail, the largest drift of a floating output was 0.070 mV in 9.9 ns, and the drifts were 0.99 to 1.34 times their estimates. The plain X1 stage held X1 at 0.24 to 0.29 V against the high precharge and at 0.67 to 0.76 V against the low one. The two ngspice runs took 20 s on one core.

The schematics of the three data slices are in `cells/slices/`: the serialiser slice hzser_1 (a paired load and shift multiplexer, hzinv_1 to restore its polarity, and hzdff_1), the deserialiser slice hzdes_1 (hzdff_1 with the paired hold latch hzhold_1 on SO) and the PRBS slice hzprbs_1 (hzxor2_1 of SI and FB before hzser_1). Each copy of the multiplexer selects on its own LOAD copy and takes both copies of P and of SI, so it floats while a data pair differs, and the hold latch of each copy is open only while its EN copy is high and its CLK copy low. The slices include the cells' CDLs with `.include`, which `colser/netlist.py` reads from the including file's folder. `tests/test_slices_function.py` runs `benches/hzser_function.sp`, `benches/hzdes_function.sp` and `benches/hzprbs_function.sp` at tt, reads both copies at every check, and requires a copy of each slice with one planted error to fail. It also fails any group of transistors joined by their channels that is gated by both copies of CLK, LOAD or EN. The slices are not drawn yet and stand on `signoff/pending`.

The stopped-clock bench `colser/benches/stopped.py` (row hzdff_stopped) runs as `python3 -m colser.stopped hzdff_1` under `signoff`, once per corner, and stops with a message when it is started outside `signoff`. It writes hzdff_1 in the four states of upset_hzdff, holds each for 1 ms with the clock stopped, and prints lost, the leakage of each state in nW, state_kept of each state, and its wall and CPU time. ngspice keeps one step limit for a whole transient, so the bench runs twice: the write at a 10 ps step, whose node voltages `wrnodev` saves at 5 ns, and the hold at a 1 us step, which starts from those voltages as `.ic` lines. Each state's cell has its own VDD source and the input buffers share another, so the leakage is the cell's alone.

In the clean-clone CI run of aa60f5e (see CI), every hzdff_1 row was met at both corners. No strike flipped hzdff_1, so qcrit_min_fc stands at its bound of 1000 fC at both corners.

| Bench | Figure | tt | ss |
|---|---|---|---|
| upset_hzdff | flips, rect_flips | 0, 0 | 0, 0 |
| upset_hzdff | qcrit_min_fc (qcrit_bound) | 1000 (1) | 1000 (1) |
| upset_hzdff | transient runs | 836 | 836 |
| upset_hzdff | wall, CPU (min) | 7.66, 25.76 | 7.49, 24.71 |
| stopped_hzdff | lost | 0 | 0 |
| stopped_hzdff | leakage stored0_clklow, stored0_clkhigh (nW) | 0.5709, 0.5212 | 3.168, 3.797 |
| stopped_hzdff | leakage stored1_clklow, stored1_clkhigh (nW) | 0.5971, 0.6271 | 2.991, 2.800 |
| stopped_hzdff | wall, CPU (min) | 0.44, 0.16 | 0.66, 0.16 |

The leakage of the stopped-clock bench is compared with `benches/crosscheck/hzdff_leakage.sp`, a DC operating point of the same netlist with ideal inputs at the held levels and every stored node set by hand with `.nodeset`. `tests/test_stopped.py` runs both on the schematic at tt and requires them to agree within 2 %. In a run of `pytest tests/test_stopped.py` on commit b68ff32 the bench gave 0.6025, 0.5478, 0.6410 and 0.6680 nW for stored0_clklow, stored0_clkhigh, stored1_clklow and stored1_clkhigh, and the operating point 0.6008, 0.5467, 0.6388 and 0.6670 nW. On the extracted netlist of a `signoff run signoff/colser.toml --only spec` run on commit b68ff32, with the models of each corner, the deck gave 0.5699, 0.5206, 0.5965 and 0.6271 nW at tt, and 3.167, 3.797, 2.990 and 2.799 nW at ss. For scale, hzlat_1's Liberty leakage is 391 pW at tt and 1943 pW at ss, and hzdff_1 holds two such latches with one pair of clock inverters and one pair of output inverters fewer. The same test removes the four feedback pass gates of the slave, and then those of the master, and the bench must then lose the two clock-low states, or the two clock-high states, and keep the others.

## CI

`.ci/run` installs the apt packages that the build calls, checks that the machine's tools are on `PATH`, calls `make test`, prints the open items and prints the wall and CPU time of every stage. These are the times of a run on a clean clone of commit 0081f14 with an empty HOME on an 8-core machine, on 2026-12-24, with nothing else running. The same stages took about 30 % more CPU time than in the run of c341a03 on 2026-12-23, on a host that was slower on that day. It ended SIGNOFF OPEN, with only rows of `signoff/pending` open, and the near two-node stages printed their listed misses with no row wrong.

| Stage | Wall (min) | CPU (min) |
|---|---|---|
| Python environment | 0.06 | 0.06 |
| Package install | 0.20 | 0.20 |
| Cells | 9.85 | 10.31 |
| Generator cases | 0.14 | 0.30 |
| Extraction | 0.02 | 0.04 |
| Characterisation, two corners | 6.31 | 29.64 |
| Verilog | 0.00 | 0.01 |
| Routed block | 1.22 | 2.40 |
| Unit tests | 5.70 | 7.14 |
| Skew bench, hzdff_1 and hzlat_1 at tt | 0.65 | 3.74 |
| Settled-data timing of hzdff_1 | 1.31 | 7.86 |
| Two-node study, near combinations of the extracted hzlat_1 | 1.71 | 10.71 |
| Two-node study, near combinations of the extracted hzdff_1 | 5.14 | 36.71 |
| `signoff` on the library, with its benches and planted faults | 14.63 | 106.96 |
| Datasheets | 0.04 | 0.06 |
| `signoff` on the generator cases | 0.37 | 1.02 |
| Total | 47.37 | 217.16 |

The cells are drawn in parallel, and hzdff_1 takes the whole of the cells stage: it counts 3000 orders and routes 60 of them at 9 and at 10 tracks before it routes at 11. Characterisation makes 329 ngspice runs per corner over the three cells (96 for hzinv_1, 113 for hzlat_1 and 120 for hzdff_1). The near two-node stages strike 159 of the 462 combinations of hzlat_1 (491 transients, 10.68 CPU minutes) and 491 of the 2520 of hzdff_1 (1100 transients, 36.68 CPU minutes). The full study of the extracted hzlat_1 took 34.8 CPU minutes in the clean-clone CI run of 5432656, on a faster day of the host, so the near form takes about a third of that at most. In the `signoff` stage, upset_hzdff takes 35.36 (tt) and 33.57 (ss) CPU minutes for its 836 transient runs per corner, upset_hzlat 6.32 and 6.11 for 242, stopped_hzdff 0.28 and 0.24, and the five planted faults most of the rest. Four of the faults draw hzlat_1 again, each at 9 tracks. The unit tests include the critical-charge sweeps on sg13g2_dlhq_1 and on nq3 with nq4 of hzlat_1, about 2 CPU minutes. The total CPU time, about 217 core-minutes, would take about 109 minutes on a 2-core machine, beyond the 60-minute limit.

The two commands of Setting up, `make` and then `make test`, were also run alone on a clean clone of commit 45c009d with an empty HOME and nothing run before. Both exited 0 and `signoff run signoff/colser.toml` ended SIGNOFF OPEN with only rows of `signoff/pending` open, in 9.0 minutes wall and 48.1 CPU minutes. `make test` builds the cells and views again, so characterisation runs twice in that sequence.

## Repository

| Folder | Holds |
|---|---|
| `colser/` | Readers shared by every stage (CDL and SPICE netlists, Liberty, the specification, the logic file, waveforms), the stage timer, the worker pool of the characteriser, the skew bench and the settled-data bench, and one short entry module per command |
| `colser/layout/` | Rule table, deck reader, template and the generator's stages from fold to drawing, the layout report and the LEF writer |
| `colser/views/` | Characteriser and the Liberty, Verilog and datasheet writers |
| `colser/benches/` | Hold, upset, two-node, stopped-clock and skew benches and the PRBS reference |
| `cells/` | CDL and generator input of each cell, and the CDLs of the data slices in `cells/slices/` |
| `lef/`, `lib/`, `verilog/` | Committed LEF, Liberty and Verilog views, written by the generator and the characteriser |
| `benches/` | SPICE decks of the cross-checks and of the hzdff_1 and hzxor2_1 function checks |
| `flow/` | OpenROAD-flow-scripts configuration and Verilog of the routed block |
| `signoff/` | Configurations, the locked limits and the pending list |
| `doc/` | Specification, design review and datasheets |
| `tests/` | Unit tests, with `tests/cases/` for inputs the project writes and `tests/faults/` for planted faults |

The package runs from CDL to GDS and LEF in `colser/layout/`, from the extracted netlist to Liberty and Verilog in `colser/views/`, and from both to the benches' figures in `colser/benches/`. The layout stages import no view or bench, the views import no bench, and `tests/test_package.py` fails on any module that imports one that imports it back. The commands keep their short names, for example `python -m colser.generate CELL` and `python -m colser.upset hzlat_1`, through the entry modules at the top of the package.
