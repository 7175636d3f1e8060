| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high range, gain at 200 MHz | at least 34 | 30 | dB | slow_cold | 30 | 50 | missed on the schematic |
| high range, gain at 200 MHz, mismatch | at least 34 | 43.1 | dB | tt sample 2 | 43.1 | 46.2 | met on the schematic |
| high range, input-referred noise at 200 MHz | at most 2 | 1.6 | nV/rtHz | slow_cold | 1.2 | 1.6 | met on the schematic |
| high range, input-referred noise at 200 MHz, stretch | at most 1.5 | 1.6 | nV/rtHz | slow_cold | 1.2 | 1.6 | missed on the schematic (stretch) |
| supply power | at most 25 | 18.85 | mW | tt | 18.85 | 18.85 | met on the schematic |
| real-number model minus transistors, high range | at least -1, at most 1 | 0.5 | dB | fast_hot | -0.3 | 0.5 | met on the schematic |
| matis_bias alone, supply ramp | at least 90 | 99.5 | % | slow_cold | 99.5 | 100 | met on the schematic |
| code 0 at ff and 0 C | at most 201.2 | 200.6 | MHz | fast_hot temp=0 vdd=1.32 | 200.1 | 200.6 | met on the schematic |
