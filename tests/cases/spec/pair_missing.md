# Pair distance row missing

| Limit | Value |
|---|---|
| Pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzinv_1 | Y1 | N, P | Y2 | N, P | any | | The two outputs of one stage |
