| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain at 2.44 GHz, maximum code, picked trim code | at least 12 | 15.5 | dB | slow | 15.5 | 17.1 | met on the schematic |
| Worst gain error of codes 1 to 15 against 20log(code/15) | at most 0.5 | 0.326 | dB | fast | 0.249 | 0.326 | met on the schematic |
| Output 1 dB compression, peak differential | at least 0.7 | 1.24 | V | slow | 1.24 | 1.24 | met on the schematic |
| Resonance error after trim, transistors | at most 3 | 1.93 | % | typical lspread=0 | 1.5 | 1.93 | met on the schematic |
| Model gain against transistors at 2.44 GHz | at most 0.5 |  | dB |  |  |  | not measured |
| Inductance of the chosen spiral at 2.44 GHz | at least 3.5, at most 6 | 3.53 | nH | typical | 3.53 | 3.53 | met |
| Largest gate voltage, past compression | at most 1.65 | 1.77 | V | fast temp=-20 | 1.61 | 1.77 | missed on the schematic |
| Largest gate voltage, 1.0 V peak differential out | at most 1.65 | 1.34 | V | fast temp=85 | 1.32 | 1.34 | met on the schematic |
