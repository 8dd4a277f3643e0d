| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain, high-gain range | at least 6 | 10.01 | dB | slow_hot | 10.01 | 16.74 | met |
| the same in the linearity range | at least 0.2 | 6.1e-11 | 1 | fast_cold | 6.1e-11 | 5.5e-09 | missed |
| 9 dB \| stretch | at least 9 | 8.5 | dB | slow_hot | 8.5 | 16.74 | missed (stretch) |
| the same in the linearity range | at least 0.2 | 0.352 | 1 | fast_cold | 0.352 | 0.448 | met |
| power_lin | at most 100 | 82.93 | mW | tt | 82.93 | 82.93 | met |
