# Spaced-node row naming one node twice

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzlat_1 | nq1 | N | nq1 | P | stored0 | 20.00 fC | One node |
