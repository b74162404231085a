# Spaced-node rows with clock-phase states

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzdff_1 | mq1 | P | mq4 | N | stored0_clkhigh | 13.10 fC | Master pair |
| hzdff_1 | sq1 | N | sq3 | P | stored1_clklow | 12.90 fC | Slave pair |
| hzdff_1 | sq1 | N | sq3 | P | stored1 | 14.00 fC | Slave pair in every phase |
