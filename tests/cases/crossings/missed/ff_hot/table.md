| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of a 100 Hz sine through the whole channel in transient | at least 38.5, at most 40.5 | 39.8 | dB | ff_hot | 39.8 | 39.8 | met on the schematic |
| open-loop differential DC gain of the OTA | at least 75 | 70.5 | dB | ff_hot | 70.5 | 70.5 | missed on the schematic |
| pseudo-resistor at 10 mV, so the lower corner stays under 1 Hz | at least 1e+12 | 1.5326e+12 | ohm | ff_hot | 1.5326e+12 | 2.033e+12 | met on the schematic |
