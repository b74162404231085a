# No spaced-node table

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 um |

| Cell | Kind | Function |
|---|---|---|
| hzinv_1 | row cell | HZ inverter |
