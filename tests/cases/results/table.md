| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DNL, worst magnitude | at most 0.5 | 1.25 | LSB | slow_cold | 0.74 | 1.25 | missed on the schematic |
| SNDR near Nyquist | at least 23 | 24.9 | dB | tt | 24.9 | 24.9 | met |
| offset sigma of transition 1 | at most 6 | 7.25 | mV | fast_hot | 3.5 | 7.25 | missed |
| INL within 0.3 LSB | at most 0.3 | 0.42 | LSB | tt | 0.42 | 0.42 | missed |
| residual offset of one comparator path | at least -1, at most 1 | 0.04 | nA | tt | 0.04 | 0.04 | met on the schematic |
