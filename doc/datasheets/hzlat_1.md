# hzlat_1

This datasheet is written by `python -m colser.datasheet hzlat_1` from the files named under each table.
Delays are quoted at an input slew of 0.1 ns and a load of 5 fF.

## Ports

| Port | Direction | Function |
|---|---|---|
| D1 | input | Data, copy 1 |
| D2 | input | Data, copy 2 |
| GATE1 | input | Clock, copy 1, transparent while high |
| GATE2 | input | Clock, copy 2, transparent while high |
| Q1 | output | Stored value, copy 1 (function `IQ`) |
| Q2 | output | Stored value, copy 2 (function `IQ`) |
| VDD | supply | Supply |
| VSS | ground | Ground |

In the functions, IQ is the value that the latch holds.

Source: `cells/hzlat_1.cdl` for the ports and their directions, and `cells/hzlat_1.logic.toml` for the functions.

## Size

| Figure | Value |
|---|---|
| Width x height | 16.80 um x 3.78 um |
| Area | 63.50 um2 |
| Least spaced-node distance | 2.002 um, nq2 (N) and nq4 (P) in stored1 |
| Spaced-node rows measured | 90 |
| Spaced-node rows with a node that has no diffusion in the cell | 26 |

Source: `lef/hzlat_1.lef` and `build/report/hzlat_1.json`, written by `python -m colser.generate hzlat_1`.

## Pin capacitance

| Pin | tt (fF) | ss (fF) |
|---|---|---|
| D1 | 5.89 | 5.95 |
| D2 | 6.02 | 6.15 |
| GATE1 | 5.31 | 5.16 |
| GATE2 | 6.57 | 6.42 |

Source: `lib/colser_tt.lib` and `lib/colser_ss.lib`, written by `python -m colser.characterise hzlat_1`.

## Delays

| From | To | Kind | When | Edge | tt (ps) | ss (ps) |
|---|---|---|---|---|---|---|
| D1 | Q1 | combinational |  | rise | 257.8 | 400.1 |
| D1 | Q1 | combinational |  | fall | 278.2 | 426.4 |
| D2 | Q1 | combinational |  | rise | 257.8 | 400.1 |
| D2 | Q1 | combinational |  | fall | 278.2 | 426.4 |
| GATE1 | Q1 | rising edge |  | rise | 291.7 | 452.4 |
| GATE1 | Q1 | rising edge |  | fall | 306.8 | 474.5 |
| GATE2 | Q1 | rising edge |  | rise | 291.7 | 452.4 |
| GATE2 | Q1 | rising edge |  | fall | 306.8 | 474.5 |
| D1 | Q2 | combinational |  | rise | 242.6 | 374.1 |
| D1 | Q2 | combinational |  | fall | 257.4 | 391.7 |
| D2 | Q2 | combinational |  | rise | 242.6 | 374.1 |
| D2 | Q2 | combinational |  | fall | 257.4 | 391.7 |
| GATE1 | Q2 | rising edge |  | rise | 273.7 | 421.5 |
| GATE1 | Q2 | rising edge |  | fall | 279.8 | 429.4 |
| GATE2 | Q2 | rising edge |  | rise | 273.7 | 421.5 |
| GATE2 | Q2 | rising edge |  | fall | 279.8 | 429.4 |
| Kit sg13g2_dlhq_1 GATE | Q | rising edge | | rise | 197.1 | 293.3 |
| Kit sg13g2_dlhq_1 GATE | Q | rising edge | | fall | 206.0 | 310.0 |

Source: the Liberty files above, and the kit's sg13g2_stdcell Liberty files for sg13g2_dlhq_1.

## Setup and hold

Both the data and the clock pin have a slew of 0.1 ns.

| Pin | Against | Kind | Data edge | tt (ps) | ss (ps) |
|---|---|---|---|---|---|
| D1 | GATE1 | hold falling | rise | -115.8 | -169.7 |
| D1 | GATE1 | hold falling | fall | -154.9 | -198.7 |
| D1 | GATE1 | setup falling | rise | 116.4 | 174.4 |
| D1 | GATE1 | setup falling | fall | 157.2 | 222.1 |
| D1 | GATE2 | hold falling | rise | -115.8 | -169.7 |
| D1 | GATE2 | hold falling | fall | -154.9 | -198.7 |
| D1 | GATE2 | setup falling | rise | 116.4 | 174.4 |
| D1 | GATE2 | setup falling | fall | 157.2 | 222.1 |
| D2 | GATE1 | hold falling | rise | -115.8 | -169.7 |
| D2 | GATE1 | hold falling | fall | -154.9 | -198.7 |
| D2 | GATE1 | setup falling | rise | 116.4 | 174.4 |
| D2 | GATE1 | setup falling | fall | 157.2 | 222.1 |
| D2 | GATE2 | hold falling | rise | -115.8 | -169.7 |
| D2 | GATE2 | hold falling | fall | -154.9 | -198.7 |
| D2 | GATE2 | setup falling | rise | 116.4 | 174.4 |
| D2 | GATE2 | setup falling | fall | 157.2 | 222.1 |

Source: the Liberty files above.

## Leakage

| State | tt (pW) | ss (pW) |
|---|---|---|
| !D1&!D2&!GATE1&!GATE2&!Q1&!Q2 | 366 | 2.18e+03 |
| !D1&!D2&!GATE1&!GATE2&Q1&Q2 | 409 | 1.75e+03 |
| !D1&!D2&GATE1&GATE2&!Q1&!Q2 | 435 | 2.77e+03 |
| D1&D2&!GATE1&!GATE2&!Q1&!Q2 | 481 | 2.72e+03 |
| D1&D2&!GATE1&!GATE2&Q1&Q2 | 293 | 824 |
| D1&D2&GATE1&GATE2&Q1&Q2 | 362 | 1.41e+03 |
| Mean | 391 | 1.94e+03 |
| Kit sg13g2_dlhq_1, mean | 369 | 1.7e+03 |

Source: the Liberty files above, and the kit's sg13g2_stdcell Liberty files sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib for its cells (areas sg13g2_dlhq_1 30.84 um2).

## Critical charge

Each net is struck in each stored state by a double-exponential current of 10 ps rise and 100 ps fall time, and by rectangular currents of 10 mA that last 50, 500 and 5000 ps. Every net is pushed toward the rail opposite its level. A net with only N diffusion is also pulled low in the states where it is low, and a net with only P diffusion is also pulled high where it is high. The critical charge of a net is the least charge that flipped the cell in any stored state and push. It reads > 1000 fC where no hit up to 1000 fC flipped the cell.

| Net | Critical charge, tt | Critical charge, ss | Rectangular hits, tt | Rectangular hits, ss |
|---|---|---|---|---|
| D1 | > 1000 fC | > 1000 fC | held | held |
| D2 | > 1000 fC | > 1000 fC | held | held |
| GATE1 | > 1000 fC | > 1000 fC | held | held |
| GATE2 | > 1000 fC | > 1000 fC | held | held |
| Q1 | > 1000 fC | > 1000 fC | held | held |
| Q2 | > 1000 fC | > 1000 fC | held | held |
| gn1 | > 1000 fC | > 1000 fC | held | held |
| nd1 | > 1000 fC | > 1000 fC | held | held |
| nq4 | > 1000 fC | > 1000 fC | held | held |
| nq22 | > 1000 fC | > 1000 fC | held | held |
| nq1 | > 1000 fC | > 1000 fC | held | held |
| nb1 | > 1000 fC | > 1000 fC | held | held |
| pa1 | > 1000 fC | > 1000 fC | held | held |
| nq3 | > 1000 fC | > 1000 fC | held | held |
| nq2 | > 1000 fC | > 1000 fC | held | held |
| pb1 | > 1000 fC | > 1000 fC | held | held |
| gn2 | > 1000 fC | > 1000 fC | held | held |
| nc1 | > 1000 fC | > 1000 fC | held | held |
| nq11 | > 1000 fC | > 1000 fC | held | held |
| na1 | > 1000 fC | > 1000 fC | held | held |
| pd1 | > 1000 fC | > 1000 fC | held | held |
| pc1 | > 1000 fC | > 1000 fC | held | held |

Source: `build/upset/hzlat_1_tt.csv` and `build/upset/hzlat_1_ss.csv`, written by `python -m colser.upset hzlat_1` under `signoff run signoff/colser.toml`, on the extracted netlist.

## Specification rows

| Row | tt | ss | Unit |
|---|---|---|---|
| hzlat_flips | 0 | 0 | cases |
| hzlat_rect_flips | 0 | 0 | cases |

Source: `build/signoff/colser/spec/values.csv`, written by `signoff run signoff/colser.toml`, on the extracted netlist.
