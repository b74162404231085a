# Two-node strike study

The study strikes two nets of a cell together and finds the least charge, equal on both nets, that upsets the cell. It uses the cell's fixture of the single-node upset bench (`colser/upset.py`), and it runs for hzlat_1 and hzdff_1. The cell is written through sg13g2_buf_1 drivers. The latch's gates close at 1 ns and D moves to the other level at 1.5 ns. The flip-flop captures D on a rising clock edge at 0.5 ns, its clock falls again at 1.5 ns in the clock-low states, and D moves at 2 ns. Both nets are then struck at 3 ns by double-exponential currents of 10 ps rise and 100 ps fall time, and the storage pairs of the generator input are read 10 ns later. A pair that reads another level, or no valid level, has flipped. Every unordered pair of nets other than VDD and VSS is struck in every stored state with 1000 fC on each net. Where that flips the cell, the study tries 1 fC and then bisects ten times on a geometric scale between the charges that held and flipped.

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

The same command runs on the extracted cell. CI runs it on hzlat_1 only. The extracted study of hzdff_1 is not run yet, and waits for its upset bench.

```
python -m colser.upset2 hzlat_1 --netlist build/extracted/hzlat_1.spice --gds build/gds/hzlat_1.gds --pending signoff/pending
```

Each flip of the extracted cell that the table lacks must then be pending, in a row named after the nets, their driven diffusions and the state (`upset2:hzlat_1:GATE1-none/nq3-P:stored1`). Its reason gives the least charge on the extracted cell and the drawn distance between the two driven diffusions, as in `least charge Q fC on the extracted cell, drawn D um apart`, with the charge to two decimals and the distance to three. A row with a net without diffusion reads `no diffusion in the cell` in place of the distance. The command fails on a flip that is neither in the table nor pending, on a pending row that no longer flips or stands in the table, and on a pending row whose reason differs from the run, and it prints the row that it expects.

`tests/test_upset2.py` compares the bisection with a second simulation, `benches/crosscheck/hzlat_pair_qcrit_sweep.sp`, which strikes nq3 and nq4 of the schematic together and raises the charge in 0.05 fC steps until the latch flips. The bisection must lie within 1 % of the sweep's first flipping charge. In the run that committed this study the bisection gave 27.63 fC (stored0) and 32.93 fC (stored1), and the sweep first flipped at 27.60 and 32.85 fC.
