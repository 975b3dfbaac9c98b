| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error at the detector inputs, untrimmed, under mismatch | at most 15 | 9.25 | ps | tt cwire=1.5e-16 seed 2 | -3.5 | 9.25 | met |
| Static phase error with every wire load doubled | at most 15 | -17.5 | ps | tt cwire=1.5e-16 seed 3 | -17.5 | 6 | missed |
