| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator delay at 10 mV overdrive, both edges | at most 1 | 0.41 | us | tt vdd=1.2 | 0.38 | 0.41 | met on the schematic |
| channel supply current at VRECT = 3.3 V, both comparator states | at most 3 | 0.70161 | uA | ff_hot vdd=3.3 | 0.13804 | 0.70161 | met on the schematic |
| comparator supply current with OUT low | no limit | 0.05 | uA | tt vdd=1.2 | 0.05 | 0.05 | measured on the schematic (stretch) |
| channel supply current at VRECT = 1.2 V, every state, against the 0.5 uA budget | at most 0.5 | 0.67798 | uA | ff_hot vdd=1.2 | 0.13314 | 0.67798 | missed on the schematic (stretch) |
| current from VP into VRECT through the switch at VP = VRECT + 50 mV | at least 30, at most 60 | 35.153 | uA | ss_cold vdd=3.3 | 35.153 | 44.712 | met on the schematic (stretch) |
| turn-ons of two channels through the sequence, 4 when correct | at least 4, at most 4 | 4 |  | tt vdd=1.2 | 4 | 4 | met on the schematic (stretch) |
| blanking time, from turn-on to the turn-off that a comparator fall within it waits for | at least 10, at most 40 | 16.9 | us | ff_hot vdd=3.3 | 16.9 | 24.1 | met on the schematic (stretch) |
| switch on after VP crosses VRECT at the element's rate | no limit | 1.9719 | us | tt vdd=1.2 | 0.6 | 3.1 | measured on the schematic (stretch) |
| current out of VP held at 0 V with the latch still on | at least -0.01, at most 0.01 | -0.003 | uA | ff_hot vdd=3.3 | -0.003 | -0.0001 | met on the schematic (stretch) |
