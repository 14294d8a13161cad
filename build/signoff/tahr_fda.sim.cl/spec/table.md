| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop differential gain at 1 MHz, nominally 6.02 dB, typical | at least 5.8, at most 6.2 | 5.9211 | dB | tt_1v20_27c | 5.9211 | 5.9211 | met on the schematic |
| Closed-loop differential gain at 1 MHz, nominally 6.02 dB, all corners | at least 5.8, at most 6.2 | 5.9211 | dB | tt_1v20_27c | 5.9211 | 5.9211 | met on the schematic |
| Closed-loop -3 dB bandwidth at gain 2, extracted, all corners | at least 80 | 145.23 | MHz | tt_1v20_27c | 145.23 | 145.23 | met on the schematic |
