| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop differential DC gain, extracted, all corners | at least 50 | 50.114 | dB | tt_1v20_27c | 50.114 | 50.114 | met on the schematic |
