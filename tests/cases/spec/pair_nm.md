# Pair distance in nm

| Limit | Value |
|---|---|
| Redundant pair distance | 2.0 nm |
