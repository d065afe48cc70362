| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quadrature error before trim | at most 3 | 2.5 | deg | cold sample 8 | 0.01 | 2.5 | met |
| Tank swing, peak differential | at least 600 | 654 | mV | slow | 654 | 654 | met |
| Wrong sign decisions | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| Error left by the search (model) | at most 1 |  | deg |  |  |  | not measured |
| Phase noise at 1 MHz offset | at most -110 | -108.5 | dBc/Hz | cold | -109.8 | -108.5 | missed on the schematic (stretch) |
