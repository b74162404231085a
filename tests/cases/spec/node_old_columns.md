# Spaced-node table with the columns of an older specification

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Node | Reason |
|---|---|---|---|
| hzinv_1 | Y1 | Y2 | The two outputs of one stage |
