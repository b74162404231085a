# Spaced-node row with a clock phase on no stored value

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzdff_1 | mq1 | N | mq2 | N | stored2_clklow | 20.00 fC | Master input pair |
