# Pair distance without a unit

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 |
