# Whole-core Monte Carlo case written by hand

| Core | Sigma (mV) |
|---|---|
| new | 6.25 |

