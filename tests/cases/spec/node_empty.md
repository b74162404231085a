# Spaced-node row with an empty node

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzinv_1 | Y1 | N, P | Y2 | N, P | any | | The two outputs of one stage |
| hzlat_1 | nq1 | N |  | N | stored0 | 20.00 fC | Pass-gate side pair |
