# Pair distance row present twice

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |
| Redundant pair distance | 2.5 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzinv_1 | Y1 | N, P | Y2 | N, P | any | | The two outputs of one stage |
