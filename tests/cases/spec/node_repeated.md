# Spaced-node row repeated in the other order

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzlat_1 | nq1 | N | nq2 | P | stored0 | 20.00 fC | Pass-gate side pair |
| hzlat_1 | nq2 | P | nq1 | N | stored0 | 21.00 fC | The same pair |
