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
| Width x height | 5.28 um x 3.78 um |
| Area | 19.96 um2 |
| Least spaced-node distance | 2.002 um, Y1 (N/P) and Y2 (N/P) |
| Spaced-node rows measured | 1 |

Source: `lef/hzinv_1.lef` and `build/report/hzinv_1.json`, written by `python -m colser.generate hzinv_1`.

## Pin capacitance

| Pin | tt (fF) | ss (fF) |
|---|---|---|
| A1 | 4.59 | 4.49 |
| A2 | 4.52 | 4.41 |
| Y1 (driver off) | 2.66 | 2.71 |
| Y2 (driver off) | 2.71 | 2.77 |

Source: `lib/colser_tt.lib` and `lib/colser_ss.lib`, written by `python -m colser.characterise hzinv_1`.

## Delays

| From | To | Kind | When | Edge | tt (ps) | ss (ps) |
|---|---|---|---|---|---|---|
| A1 | Y1 | three state enable | !A2 | rise | 102.4 | 144.8 |
| A1 | Y1 | three state enable | A2 | fall | 84.5 | 115.8 |
| A2 | Y1 | three state enable | !A1 | rise | 91.6 | 125.2 |
| A2 | Y1 | three state enable | A1 | fall | 91.7 | 129.8 |
| A1 | Y1 | three state disable | !A2 | 1 to Z | 29.4 | 53.8 |
| A1 | Y1 | three state disable | A2 | 0 to Z | 2.7 | 5.2 |
| A2 | Y1 | three state disable | !A1 | 1 to Z | 9.3 | 11.2 |
| A2 | Y1 | three state disable | A1 | 0 to Z | 12.9 | 23.4 |
| A1 | Y2 | three state enable | !A2 | rise | 93.1 | 127.6 |
| A1 | Y2 | three state enable | A2 | fall | 93.0 | 131.9 |
| A2 | Y2 | three state enable | !A1 | rise | 104.2 | 147.6 |
| A2 | Y2 | three state enable | A1 | fall | 86.0 | 118.2 |
| A1 | Y2 | three state disable | !A2 | 1 to Z | 11.1 | 14.4 |
| A1 | Y2 | three state disable | A2 | 0 to Z | 14.5 | 27.9 |
| A2 | Y2 | three state disable | !A1 | 1 to Z | 32.9 | 66.7 |
| A2 | Y2 | three state disable | A1 | 0 to Z | 4.3 | 8.8 |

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
| hzinv_hold | 9.54 | 9.34 | % |

Source: `build/signoff/colser/spec/values.csv`, written by `signoff run signoff/colser.toml`, on the extracted netlist.
