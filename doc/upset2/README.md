# Two-node strike study

The study strikes two nets of a cell together and finds the least charge, equal on both nets, that upsets the cell. It uses the cell's fixture of the single-node upset bench (`colser/benches/upset.py`), and it runs for hzlat_1 and hzdff_1. The cell is written through sg13g2_buf_1 drivers. The latch's gates close at 1 ns and D moves to the other level at 1.5 ns. The flip-flop captures D on a rising clock edge at 0.5 ns, its clock falls again at 1.5 ns in the clock-low states, and D moves at 2 ns. Both nets are then struck at 3 ns by double-exponential currents of 10 ps rise and 100 ps fall time, and the storage pairs of the generator input are read 10 ns later. A pair that reads another level, or no valid level, has flipped. Every unordered pair of nets other than VDD and VSS is struck in every stored state with 1000 fC on each net. Where that flips the cell, the study tries 1 fC and then bisects ten times on a geometric scale between the charges that held and flipped.

The sense of each pulse follows the source and drain diffusion that the net has in the cell, as the netlist's nmos and pmos devices give it.

| Diffusion of the net | Pulse |
|---|---|
| N only | Pulls the net low in every state |
| P only | Pulls the net high in every state |
| N and P | Drives the net toward the rail opposite its level |
| None (a gate-only input such as GATE1) | Drives the net toward the rail opposite its level |

A pulse that pulls a net low drives its N diffusion, and one that pulls it high drives its P diffusion. A net without diffusion is struck in the cells that drive it, and its driven diffusion reads none.

## Committed results

`hzlat_1_tt.csv` and `hzdff_1_tt.csv` hold the studies of `cells/hzlat_1.cdl` and `cells/hzdff_1.cdl` at tt (1.2 V, 25 C), written by `make upset2`. The first line of each names the command, the netlist and the netlist's sha256. The kit's ngspice models define sg13_lv_nmos and sg13_lv_pmos as subcircuits, so the study simulates a copy of the CDL in `build/upset2` whose M cards are turned into X cards.

| Column | Content |
|---|---|
| corner | Corner of `signoff/colser.limits.toml` |
| state | stored0 or stored1, and for hzdff_1 the clock level after it (stored0_clklow, stored0_clkhigh, stored1_clklow, stored1_clkhigh) |
| net_a, net_b | Struck nets |
| diffusion_a, diffusion_b | Driven diffusion of each net: N, P or none |
| push_a, push_b | Sense of each pulse: down or up |
| qcrit_fc | Least charge on each net that flipped the cell, or 1000.00 where 1000 fC held |
| qcrit_bound | 1 where 1000 fC held |
| hit_1000fc | Outcome of 1000 fC on each net: the flipped storage pairs and the output, or held |
| flip | yes where 1000 fC flipped the cell |

### hzlat_1

| State | Cases | Flips | Least charge | Combinations at the least charge |
|---|---|---|---|---|
| stored0 | 231 | 57 | 12.98 fC | nq1 (P) with nq4 (N), nq2 (P) with nq3 (N) |
| stored1 | 231 | 59 | 12.89 fC | nq1 (N) with nq3 (P), nq2 (N) with nq4 (P) |

Every flip at 1000 fC upsets all three storage pairs and the outputs. The two copies of the latch give the same charges in mirrored combinations (nq1 with nq3 against nq2 with nq4). The run took 1740 transients in 62 ngspice processes on 5 workers, 363 s of wall time and 29.2 CPU minutes.

### hzdff_1

The flip-flop has 36 nets other than VDD and VSS, so the study strikes 630 pairs in each of its four states.

| State | Cases | Flips | Least charge | Combinations at the least charge |
|---|---|---|---|---|
| stored0_clklow | 630 | 73 | 12.63 fC | sq1 (P) with sq4 (N), sq2 (P) with sq3 (N) |
| stored0_clkhigh | 630 | 77 | 16.55 fC | mq1 (P) with mq3 (N), mq2 (P) with mq4 (N) |
| stored1_clklow | 630 | 78 | 12.89 fC | sq1 (N) with sq3 (P), sq2 (N) with sq4 (P) |
| stored1_clkhigh | 630 | 91 | 16.55 fC | mq1 (N) with mq4 (P), mq2 (N) with mq3 (P) |

While the clock is low the slave holds the stored value, and the least charges lie on its storage nodes, close to those of hzlat_1. While the clock is high the master holds it and the slave follows through its open input pass gates, and the least charges lie on the master. At 1000 fC, 151 flips upset only the slave's three pairs and the outputs, and 80 upset all six pairs and the outputs. The other 88, all with the clock high, upset the master's pairs and sq1/sq2 but leave sq3/sq4 and the outputs at their level. A rerun of mq1 (P) with mq3 (N) in stored0_clkhigh at 1000 fC showed the cause: copy 1 of the master flips and copy 2 holds, so the copies of sq1/sq2 disagree and the slave's HZ inverters float at their old value. No combination flips at 1 fC.

The run, `python -m colser.upset2 hzdff_1 --netlist cells/hzdff_1.cdl --out doc/upset2/hzdff_1_tt.csv --workers 4`, took 6033 transients in 52 ngspice processes on 4 workers, 3155.6 s of wall time and 195.52 CPU minutes.

## Checks

The unit tests read both committed files. The sha256 of each must equal that of its CDL, so `make upset2` runs again whenever a CDL changes. Every flipping row must stand in the spaced-node table of `doc/spec.md` with the same nets, driven diffusions and state, and with the same least charge to two decimals. A table row with a least charge that the study does not flip fails as well.

`tests/test_upset2.py` compares the bisection with a second simulation, `benches/crosscheck/hzlat_pair_qcrit_sweep.sp`, which strikes nq3 and nq4 of the schematic together and raises the charge in 0.05 fC steps until the latch flips. The bisection must lie within 1 % of the sweep's first flipping charge. In the run that committed this study the bisection gave 27.63 fC (stored0) and 32.93 fC (stored1), and the sweep first flipped at 27.60 and 32.85 fC.

## Extracted cells

The same command runs on the extracted cells. CI runs its near form on hzlat_1 and hzdff_1 at tt, in the stages upset2-near-hzlat and upset2-near-hzdff:

```
python -m colser.upset2 hzlat_1 --near --netlist build/extracted/hzlat_1.spice --gds build/gds/hzlat_1.gds --pending signoff/pending
```

With `--near`, the study strikes only the combinations whose two driven diffusions are drawn closer than the redundant pair distance of the specification (2.0 um), and every combination with a net that has no diffusion in the cell. A combination drawn farther apart lies outside the charge-sharing range that the distance stands for, so striking it tells nothing about the layout. Each net has only a few diffusions within that distance, so the number of struck combinations grows with the size of the cell and not with its square.

The distance of a combination is measured on the drawn GDS by the function with which the layout report measures the spaced-node rows, between the diffusion that each pulse drives (N for a pulse that pulls the net low, P for one that pulls it high). A distance equal to the limit, within the rounding of the measurement, counts as drawn at the limit and is left out, as the report passes it. Every combination is measured before the first ngspice run, so a missing or unreadable GDS, a GDS without the cell, or a layout that does not match the CDL stops the command before it simulates. The near form writes its cases to `build/upset2/CELL_tt_near.csv` and prints how many cases it struck out of all, and the nearest case that it left out.

### Pending rows

Each flip of the extracted cell that the table lacks must be pending, in a row named after the nets, their driven diffusions and the state (`upset2:hzlat_1:GATE1-none/nq3-P:stored1`). Its reason gives the least charge on the extracted cell to two decimals and where the two driven diffusions lie, with the distance to three decimals.

| Driven diffusions | Reason |
|---|---|
| Drawn closer than the distance | `least charge Q fC on the extracted cell, drawn D um apart` |
| Drawn at or beyond the distance | `least charge Q fC on the extracted cell, drawn D um apart, struck only in the full study` |
| A net without diffusion in the cell | `least charge Q fC on the extracted cell, no diffusion in the cell` |

The command fails on a flip that is neither in the table nor pending, on a pending row that no longer flips or stands in the table, and on a pending row whose reason differs from the run, and it prints the row that it expects.

A near run can neither confirm nor refute a pending row whose combination it leaves out. It prints each such row as not struck, with its drawn distance, and does not count it among the open flips that it confirms. It checks only the placement in the reason, and fails when the layout has moved the combination, because the charge then needs the full study again. A combination that the layout has moved closer than the distance is struck again, and its row must lose the words `struck only in the full study`.

The rows drawn at or beyond the distance come from the full study, which `make upset2-extracted` runs on both extracted cells for review. It strikes every combination and compares every pending row of the cell. Run it after a change of the generator, of a CDL or of the extraction, and put the rows that it prints in place of the old ones.

### Runs

These runs used the extracted netlists and GDS of the cells as now drawn, on 2026-12-23, on an 8-core machine, with 3 workers while other jobs shared the machine. The near runs are the commands of the two CI stages, timed by `colser.stage`. The full run of hzdff_1 is `python -m colser.upset2 hzdff_1 --netlist build/extracted/hzdff_1.spice --gds build/gds/hzdff_1.gds --workers 3`, and its times are those that the command printed. The full run of hzlat_1 is the first command of `make upset2-extracted` at 3 workers, timed by `colser.stage`, and it confirmed all six pending rows of hzlat_1, the two drawn 3.745 um and 5.760 um apart among them.

| Run | Cases struck | Flips | Transients | Wall (min) | CPU (min) |
|---|---|---|---|---|---|
| Near, hzlat_1 | 159 of 462 | 30 | 491 | 2.73 | 7.93 |
| Near, hzdff_1 | 491 of 2520 | 55 | 1100 | 10.78 | 31.62 |
| Full, hzdff_1 | 2520 | 310 | 5934 | 59.34 | 169.14 |
| Full, hzlat_1 | 462 | 121 | 1795 | 9.82 | 28.61 |

Of the struck cases, 82 of hzlat_1 and 276 of hzdff_1 have GATE1, GATE2, CLK1 or CLK2 on one side, which have no diffusion in the cell. Every flip of both near runs is one of these. No combination drawn closer than 2.0 um flips either cell. The nearest combinations left out are nq2 (N) with nq4 (P) in stored1 of hzlat_1 at 2.002 um and sq3 (P) with sq4 (P) in stored1_clklow of hzdff_1 at 2.000 um. The 491 cases that both runs of hzdff_1 struck gave the same least charges and the same outcomes at 1000 fC in both.

The full study of the extracted hzdff_1 flips it in these combinations.

| State | Cases | Flips | Least charge | Combination at the least charge |
|---|---|---|---|---|
| stored0_clklow | 630 | 70 | 16.66 fC | sq1 (P) with sq4 (N) |
| stored0_clkhigh | 630 | 73 | 22.88 fC | mq1 (P) with mq4 (N) |
| stored1_clklow | 630 | 82 | 16.77 fC | sq1 (N) with sq4 (P) |
| stored1_clkhigh | 630 | 85 | 21.67 fC | mq1 (N) with mq4 (P) |

The least charges lie on the same storage nodes as in the schematic study and are higher, because the extracted cell adds the wiring capacitance and the drawn diffusion of each node. Of the 310 flips, 303 stand in the specification's table. The other 7 have CLK1 or CLK2 on one side and are pending. Another 16 combinations flip the schematic but not the extracted cell.

