# hzdff_1

This datasheet is written by `python -m colser.datasheet hzdff_1` from the files named under each table.
Delays are quoted at an input slew of 0.1 ns and a load of 5 fF.

## Ports

| Port | Direction | Function |
|---|---|---|
| D1 | input | Data, copy 1 |
| D2 | input | Data, copy 2 |
| CLK1 | input | Clock, copy 1, takes D on its rising edge |
| CLK2 | input | Clock, copy 2, takes D on its rising edge |
| Q1 | output | Stored value, copy 1 (function `IQ`) |
| Q2 | output | Stored value, copy 2 (function `IQ`) |
| VDD | supply | Supply |
| VSS | ground | Ground |

In the functions, IQ is the value that the flip-flop holds.

Source: `cells/hzdff_1.cdl` for the ports and their directions, and `cells/hzdff_1.logic.toml` for the functions.

## Size

| Figure | Value |
|---|---|
| Width x height | 25.44 um x 4.62 um |
| Area | 117.53 um2 |
| Least spaced-node distance | 2.000 um, sq3 (P) and sq4 (P) in stored1_clklow |
| Spaced-node rows measured | 265 |
| Spaced-node rows with a node that has no diffusion in the cell | 54 |

Source: `lef/hzdff_1.lef` and `build/report/hzdff_1.json`, written by `python -m colser.generate hzdff_1`.

## Pin capacitance

| Pin | tt (fF) | ss (fF) |
|---|---|---|
| D1 | 7.54 | 7.57 |
| D2 | 8.14 | 8.16 |
| CLK1 | 8.88 | 8.69 |
| CLK2 | 10.4 | 10.2 |

Source: `lib/colser_tt.lib` and `lib/colser_ss.lib`, written by `python -m colser.characterise hzdff_1`.

## Delays

| From | To | Kind | When | Edge | tt (ps) | ss (ps) |
|---|---|---|---|---|---|---|
| CLK1 | Q1 | rising edge |  | rise | 432.7 | 686.2 |
| CLK1 | Q1 | rising edge |  | fall | 413.2 | 650.0 |
| CLK2 | Q1 | rising edge |  | rise | 432.7 | 686.2 |
| CLK2 | Q1 | rising edge |  | fall | 413.2 | 650.0 |
| CLK1 | Q2 | rising edge |  | rise | 408.4 | 643.4 |
| CLK1 | Q2 | rising edge |  | fall | 359.7 | 562.6 |
| CLK2 | Q2 | rising edge |  | rise | 408.4 | 643.4 |
| CLK2 | Q2 | rising edge |  | fall | 359.7 | 562.6 |
| Kit sg13g2_dfrbp_1 CLK | Q | rising edge | | rise | 239.4 | 355.3 |
| Kit sg13g2_dfrbp_1 CLK | Q | rising edge | | fall | 220.4 | 330.4 |

Source: the Liberty files above, and the kit's sg13g2_stdcell Liberty files for sg13g2_dfrbp_1.

## Setup and hold

Both the data and the clock pin have a slew of 0.1 ns.

| Pin | Against | Kind | Data edge | tt (ps) | ss (ps) |
|---|---|---|---|---|---|
| D1 | CLK1 | hold rising | rise | -127.6 | -154.9 |
| D1 | CLK1 | hold rising | fall | -78.2 | -93.4 |
| D1 | CLK1 | setup rising | rise | 163.5 | 242.0 |
| D1 | CLK1 | setup rising | fall | 132.7 | 230.3 |
| D1 | CLK2 | hold rising | rise | -127.6 | -154.9 |
| D1 | CLK2 | hold rising | fall | -78.2 | -93.4 |
| D1 | CLK2 | setup rising | rise | 163.5 | 242.0 |
| D1 | CLK2 | setup rising | fall | 132.7 | 230.3 |
| D2 | CLK1 | hold rising | rise | -127.6 | -154.9 |
| D2 | CLK1 | hold rising | fall | -78.2 | -93.4 |
| D2 | CLK1 | setup rising | rise | 163.5 | 242.0 |
| D2 | CLK1 | setup rising | fall | 132.7 | 230.3 |
| D2 | CLK2 | hold rising | rise | -127.6 | -154.9 |
| D2 | CLK2 | hold rising | fall | -78.2 | -93.4 |
| D2 | CLK2 | setup rising | rise | 163.5 | 242.0 |
| D2 | CLK2 | setup rising | fall | 132.7 | 230.3 |

Source: the Liberty files above.

## Leakage

| State | tt (pW) | ss (pW) |
|---|---|---|
| !D1&!D2&!CLK1&!CLK2&!Q1&!Q2 | 554 | 3.42e+03 |
| !D1&!D2&!CLK1&!CLK2&Q1&Q2 | 596 | 2.99e+03 |
| !D1&!D2&CLK1&CLK2&!Q1&!Q2 | 623 | 4.01e+03 |
| !D1&!D2&CLK1&CLK2&Q1&Q2 | 661 | 2.81e+03 |
| D1&D2&!CLK1&!CLK2&!Q1&!Q2 | 665 | 3.19e+03 |
| D1&D2&!CLK1&!CLK2&Q1&Q2 | 476 | 1.29e+03 |
| D1&D2&CLK1&CLK2&!Q1&!Q2 | 738 | 4.55e+03 |
| D1&D2&CLK1&CLK2&Q1&Q2 | 545 | 1.88e+03 |
| Mean | 607 | 3.02e+03 |
| Kit sg13g2_dfrbp_1, mean | 567 | 2.63e+03 |

Source: the Liberty files above, and the kit's sg13g2_stdcell Liberty files sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib for its cells (areas sg13g2_dfrbp_1 52.62 um2).

## Critical charge

Each net is struck in each stored state by a double-exponential current of 10 ps rise and 100 ps fall time, and by rectangular currents of 10 mA that last 50, 500 and 5000 ps. Every net is pushed toward the rail opposite its level. A net with only N diffusion is also pulled low in the states where it is low, and a net with only P diffusion is also pulled high where it is high. The critical charge of a net is the least charge that flipped the cell in any stored state and push. It reads > 1000 fC where no hit up to 1000 fC flipped the cell.

| Net | Critical charge, tt | Critical charge, ss | Rectangular hits, tt | Rectangular hits, ss |
|---|---|---|---|---|
| D1 | > 1000 fC | > 1000 fC | held | held |
| D2 | > 1000 fC | > 1000 fC | held | held |
| CLK1 | > 1000 fC | > 1000 fC | held | held |
| CLK2 | > 1000 fC | > 1000 fC | held | held |
| Q1 | > 1000 fC | > 1000 fC | held | held |
| Q2 | > 1000 fC | > 1000 fC | held | held |
| mq3 | > 1000 fC | > 1000 fC | held | held |
| mq1 | > 1000 fC | > 1000 fC | held | held |
| mna1 | > 1000 fC | > 1000 fC | held | held |
| mq4 | > 1000 fC | > 1000 fC | held | held |
| mnc1 | > 1000 fC | > 1000 fC | held | held |
| mq11 | > 1000 fC | > 1000 fC | held | held |
| mnd1 | > 1000 fC | > 1000 fC | held | held |
| sq2 | > 1000 fC | > 1000 fC | held | held |
| sna1 | > 1000 fC | > 1000 fC | held | held |
| sq3 | > 1000 fC | > 1000 fC | held | held |
| mq2 | > 1000 fC | > 1000 fC | held | held |
| sq4 | > 1000 fC | > 1000 fC | held | held |
| cn2 | > 1000 fC | > 1000 fC | held | held |
| mq22 | > 1000 fC | > 1000 fC | held | held |
| cn1 | > 1000 fC | > 1000 fC | held | held |
| sq11 | > 1000 fC | > 1000 fC | held | held |
| snc1 | > 1000 fC | > 1000 fC | held | held |
| spb1 | > 1000 fC | > 1000 fC | held | held |
| sq1 | > 1000 fC | > 1000 fC | held | held |
| mnb1 | > 1000 fC | > 1000 fC | held | held |
| snd1 | > 1000 fC | > 1000 fC | held | held |
| sq22 | > 1000 fC | > 1000 fC | held | held |
| mpc1 | > 1000 fC | > 1000 fC | held | held |
| spd1 | > 1000 fC | > 1000 fC | held | held |
| mpa1 | > 1000 fC | > 1000 fC | held | held |
| mpb1 | > 1000 fC | > 1000 fC | held | held |
| spc1 | > 1000 fC | > 1000 fC | held | held |
| snb1 | > 1000 fC | > 1000 fC | held | held |
| mpd1 | > 1000 fC | > 1000 fC | held | held |
| spa1 | > 1000 fC | > 1000 fC | held | held |

Source: `build/upset/hzdff_1_tt.csv` and `build/upset/hzdff_1_ss.csv`, written by `python -m colser.upset hzdff_1` under `signoff run signoff/colser.toml`, on the extracted netlist.

## Specification rows

| Row | tt | ss | Unit |
|---|---|---|---|
| hzdff_flips | 0 | 0 | cases |
| hzdff_rect_flips | 0 | 0 | cases |
| hzdff_stopped | 0 | 0 | cases |

Source: `build/signoff/colser/spec/values.csv`, written by `signoff run signoff/colser.toml`, on the extracted netlist.
