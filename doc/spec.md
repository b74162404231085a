| Redundant pair distance | 2.0 um |
