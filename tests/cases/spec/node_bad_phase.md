# Spaced-node row with a garbled clock phase

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzdff_1 | mq1 | N | mq2 | N | stored0_ | 20.00 fC | Master input pair |
