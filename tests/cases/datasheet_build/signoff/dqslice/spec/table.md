| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read eye height at the slicer input, long channel, slow corner, extracted (transistors) | at least 90 | 612.3 | mV | ss_hot | 612.3 | 612.3 | met on the schematic |
| Read-path energy per bit, termination current excluded, typical (transistors, lane run) | at most 14 | 8.34 | pJ | tt | 8.34 | 8.34 | met on the schematic |
| Worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
