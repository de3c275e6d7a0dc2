| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fastest band at a 1.4 V rail reaches 500 MHz or above | at least 500 | 573.2 | MHz | ss temp=125 | 573.2 | 946.1 | met on the schematic |
| pk-pk divided phase error over the last 20 reference cycles | at most 100 | 33.61 | ps | tt | 33.61 | 33.61 | met on the schematic |
| pk-pk divided phase error over the last 20 reference cycles | at most 100 |  | ps |  |  |  | not measured |
| spur at 25 MHz offset, transistor loop with the extracted ring | at most -35 | -40.2 | dBc | ss | -52.7 | -40.2 | met |
| rms jitter integrated from 10 kHz to 100 MHz, noise from .noise and the ISF | at most 15 |  | ps |  |  |  | not measured |
| static phase error with no trim | at most 100 | 101.4 | ps | tt | 9.2 | 101.4 | missed on the schematic (stretch) |
| worst setup slack at the slow and fast library corners with a 5% derate | at least 0 | -0.12 | ns | tt | -0.12 | -0.12 | missed |
| failed cases of the self-checking bench around the model | at most 0 | 0 | count | tt | 0 | 0 | met |
