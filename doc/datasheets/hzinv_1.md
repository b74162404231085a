# hzinv_1

This datasheet is written by `python -m colser.datasheet hzinv_1` from the files named under each table.
Delays are quoted at an input slew of 0.1 ns and a load of 5 fF.

## Ports

| Port | Direction | Function |
|---|---|---|
| A1 | input | Input A, copy 1 |
| A2 | input | Input A, copy 2 |
| Y1 | output | Inverse of A, copy 1 (function `!A1`, high impedance while `A1 ^ A2`) |
| Y2 | output | Inverse of A, copy 2 (function `!A1`, high impedance while `A1 ^ A2`) |
| VDD | supply | Supply |
| VSS | ground | Ground |

Source: `cells/hzinv_1.cdl` for the ports and their directions, and `cells/hzinv_1.logic.toml` for the functions.

## Size

| Figure | Value |
|---|---|
| Width x height | 4.80 um x 3.78 um |
| Area | 18.14 um2 |
| Least spaced-node distance | 2.002 um, Y1 (N/P) and Y2 (N/P) |
| Spaced-node rows measured | 1 |

Source: `lef/hzinv_1.lef` and `build/report/hzinv_1.json`, written by `python -m colser.generate hzinv_1`.

## Pin capacitance

| Pin | tt (fF) | ss (fF) |
|---|---|---|
| A1 | 4.59 | 4.48 |
| A2 | 4.5 | 4.39 |
| Y1 (driver off) | 2.72 | 2.77 |
| Y2 (driver off) | 2.61 | 2.67 |

Source: `lib/colser_tt.lib` and `lib/colser_ss.lib`, written by `python -m colser.characterise hzinv_1`.

## Delays

| From | To | Kind | When | Edge | tt (ps) | ss (ps) |
|---|---|---|---|---|---|---|
| A1 | Y1 | three state enable | !A2 | rise | 103.9 | 147.1 |
| A1 | Y1 | three state enable | A2 | fall | 85.6 | 117.7 |
| A2 | Y1 | three state enable | !A1 | rise | 92.5 | 126.6 |
| A2 | Y1 | three state enable | A1 | fall | 92.4 | 131.0 |
| A1 | Y1 | three state disable | !A2 | 1 to Z | 31.8 | 62.3 |
| A1 | Y1 | three state disable | A2 | 0 to Z | 3.8 | 7.8 |
| A2 | Y1 | three state disable | !A1 | 1 to Z | 10.0 | 12.5 |
| A2 | Y1 | three state disable | A1 | 0 to Z | 13.5 | 25.0 |
| A1 | Y2 | three state enable | !A2 | rise | 92.8 | 127.0 |
| A1 | Y2 | three state enable | A2 | fall | 92.6 | 131.3 |
| A2 | Y2 | three state enable | !A1 | rise | 101.3 | 143.1 |
| A2 | Y2 | three state enable | A1 | fall | 83.6 | 114.3 |
| A1 | Y2 | three state disable | !A2 | 1 to Z | 11.7 | 15.9 |
| A1 | Y2 | three state disable | A2 | 0 to Z | 15.0 | 28.8 |
| A2 | Y2 | three state disable | !A1 | 1 to Z | 27.6 | 48.3 |
| A2 | Y2 | three state disable | A1 | 0 to Z | 1.8 | 3.4 |

Source: the Liberty files above.

## Leakage

| State | tt (pW) | ss (pW) |
|---|---|---|
| !A1&!A2 | 63.8 | 60 |
| !A1&A2 | 61 | 169 |
| A1&!A2 | 61 | 169 |
| A1&A2 | 88.7 | 398 |
| Mean | 68.6 | 199 |
| Kit sg13g2_inv_1, mean | 63 | 307 |
| Kit sg13g2_einvn_2, mean | 240 | 698 |

Source: the Liberty files above, and the kit's sg13g2_stdcell Liberty files sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib for its cells (areas sg13g2_inv_1 5.44 um2, sg13g2_einvn_2 16.33 um2).

## Critical charge

No upset bench strikes hzinv_1.

## Specification rows

| Row | tt | ss | Unit |
|---|---|---|---|
| hzinv_hold | 9.55 | 9.18 | % |

Source: `build/signoff/colser/spec/values.csv`, written by `signoff run signoff/colser.toml`, on the extracted netlist.
