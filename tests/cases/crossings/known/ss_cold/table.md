| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of a 100 Hz sine through the whole channel in transient | at least 38.5, at most 40.5 | 39.754 | dB | ss_cold | 39.754 | 39.754 | met on the schematic |
| open-loop differential DC gain of the OTA | at least 75 | 87.52 | dB | ss_cold | 87.52 | 87.52 | met on the schematic |
| pseudo-resistor at 10 mV, so the lower corner stays under 1 Hz | at least 1e+12 | 1.9679e+13 | ohm | ss_cold | 1.9679e+13 | 2.9534e+13 | met on the schematic |
