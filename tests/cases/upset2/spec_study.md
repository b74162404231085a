# Spaced nodes of the small study

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Diffusion | Node | Diffusion | State | Least charge | Reason |
|---|---|---|---|---|---|---|---|
| hzlat_1 | gn1 | N | gn2 | N | stored0 | 46.14 fC | Both complement clocks low open both input pass gates |
| hzlat_1 | nq4 | N | nq3 | N | stored0 | 27.63 fC | First HZ inverter pair |
| hzlat_1 | pa1 | P | nq22 | N | stored1 | 15.68 fC | Stack node with the other copy's feedback |
| hzlat_1 | GATE1 | none | nq1 | N | stored1 | 1000 fC | Gate input with the pass-gate side |
| hzinv_1 | Y1 | N | Y2 | N | stored0 | 46.14 fC | Another cell's row |
