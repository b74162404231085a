# Spaced-node row with an empty node

| Cell | Node | Node | Reason |
|---|---|---|---|
| hzinv_1 | Y1 | Y2 | The two outputs of one stage |
| hzlat_1 | nq1 |  | Pass-gate side pair |
