# Spaced-node rows of each kind

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzinv_1 | Y1 | N, P | Y2 | N, P | any | | The two outputs of one stage |
| hzlat_1 | nq1 | N | nq2 | N | stored1 | 26.41 fC | Pass-gate side pair |
| hzlat_1 | gn1 | none | GATE2 | none | stored0 | 1000.00 fC | Clock inputs |
| hzlat_1 | nq3 | P | nq4 | P | stored0 | 16.5 fC | First HZ inverter pair |
