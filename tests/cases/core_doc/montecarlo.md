# Whole-core Monte Carlo case written by hand

| Core | Sigma (mV) |
|---|---|
| new | 6.25 |

Pooled sigma: 6.25 mV at 125 C and tt, seeds 1-120
