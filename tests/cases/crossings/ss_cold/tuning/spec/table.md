| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at the lowest integral code (transistors) | at most 2.5 |  | GHz |  |  |  | not measured |
| Highest band at the highest integral code (transistors) | at least 5 |  | GHz |  |  |  | not measured |
| Ring oscillates from the common-mode latched state, fastest and slowest band (transistors) | at least 1 |  |  |  |  |  | not measured (stretch) |
