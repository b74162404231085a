# Pair distance 1.995 um

| Limit | Value |
|---|---|
| Redundant pair distance | 1.995 um |

| Cell | Node | Node | Reason |
|---|---|---|---|
| hzinv_1 | Y1 | Y2 | The two outputs of one stage |
