# No spaced-node table

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Node | Reason |
|---|---|---|
| hzinv_1 | Y1 | One output |
