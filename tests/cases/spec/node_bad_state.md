# Spaced-node row with an unknown state

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzlat_1 | nq1 | N | nq2 | N | hold | 20.00 fC | Pass-gate side pair |
