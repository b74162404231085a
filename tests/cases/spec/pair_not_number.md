# Pair distance not a number

| Limit | Value |
|---|---|
| Redundant pair distance | two um |
