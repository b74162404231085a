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
| Width x height | 5.76 um x 3.78 um |
| Area | 21.77 um2 |
| Distance Y1 to Y2 | 2.000 um |

Source: `lef/hzinv_1.lef` and `build/report/hzinv_1.json`, written by `python -m colser.generate hzinv_1`.

## Pin capacitance

| Pin | tt (fF) | ss (fF) |
|---|---|---|
| A1 | 4.2 | 4.09 |
| A2 | 4.19 | 4.08 |
| Y1 (driver off) | 2.63 | 2.68 |
| Y2 (driver off) | 2.63 | 2.68 |

Source: `lib/colser_tt.lib` and `lib/colser_ss.lib`, written by `python -m colser.characterise hzinv_1`.

## Delays

| From | To | Kind | When | Edge | tt (ps) | ss (ps) |
|---|---|---|---|---|---|---|
| A1 | Y1 | three state enable | !A2 | rise | 102.5 | 144.9 |
| A1 | Y1 | three state enable | A2 | fall | 84.6 | 115.9 |
| A2 | Y1 | three state enable | !A1 | rise | 92.2 | 126.2 |
| A2 | Y1 | three state enable | A1 | fall | 92.2 | 130.6 |
| A1 | Y1 | three state disable | !A2 | 1 to Z | 30.3 | 57.0 |
| A1 | Y1 | three state disable | A2 | 0 to Z | 3.0 | 5.9 |
| A2 | Y1 | three state disable | !A1 | 1 to Z | 10.6 | 13.5 |
| A2 | Y1 | three state disable | A1 | 0 to Z | 14.1 | 26.4 |
| A1 | Y2 | three state enable | !A2 | rise | 91.5 | 125.1 |
| A1 | Y2 | three state enable | A2 | fall | 91.7 | 129.7 |
| A2 | Y2 | three state enable | !A1 | rise | 102.7 | 145.3 |
| A2 | Y2 | three state enable | A1 | fall | 84.7 | 116.2 |
| A1 | Y2 | three state disable | !A2 | 1 to Z | 9.6 | 11.8 |
| A1 | Y2 | three state disable | A2 | 0 to Z | 13.1 | 23.9 |
| A2 | Y2 | three state disable | !A1 | 1 to Z | 30.8 | 58.4 |
| A2 | Y2 | three state disable | A1 | 0 to Z | 3.3 | 6.5 |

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
| hzinv_hold | 9 | 8.78 | % |

Source: `build/signoff/colser/spec/values.csv`, written by `signoff run signoff/colser.toml`, on the extracted netlist.
