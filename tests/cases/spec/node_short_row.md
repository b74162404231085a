# Spaced-node row without its reason column

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzlat_1 | nq1 | N | nq2 | N | stored0 | 20.00 fC |
