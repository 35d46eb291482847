| row | limit | unit | typical | min to max | source | status |
|---|---|---|---|---|---|---|
| gain | 17 to 23 | mV/fC | 20.28 | 18.51 to 22.47 | schematic | met |
| droop, 85 C | at most 2 | mV | 0.048 | 0.048 to 0.104 | schematic | met |
| power, typical only | at most 2.5 | mW | 2.353 | 2.353 | schematic | met |
| cell_match, 3 mismatch samples at typical | at most 8 | mV | 1.6 | 0.4 to 2.9 | schematic | met |
| enc_stretch | at most 150 | e- | 170.8 | 170.8 to 175 | schematic | stretch, unmet |
| sequencer_reset, typical only | at most 0 |  | 0 | 0 | RTL | met |
| model_agreement, typical only | at most 2 | % | none | none | model | pending |
