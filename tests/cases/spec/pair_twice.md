# Pair distance row present twice

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |
| Redundant pair distance | 2.5 um |

| Cell | Node | Node | Reason |
|---|---|---|---|
| hzinv_1 | Y1 | Y2 | The two outputs of one stage |
