| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read static noise margin, smaller butterfly lobe | at least 0.12 | 0.32736 | V | sf temp=125 | 0.32736 | 0.47702 | met |
| read static noise margin under mismatch | at least 0.12 | 0.29262 | V | sf temp=125 sample 29 | 0.29262 | 0.37504 | met |
| highest bitline voltage that writes the cell | at least 0.25 | 0.552 | V | fs temp=125 | 0.552 | 0.815 | met |
| read current | at least 15 | 139.76 | uA | ss temp=125 | 139.76 | 139.76 | met |
| data retention voltage | at most 0.45 |  | V |  |  |  | not measured |
| bitcell area | at most 8 | 7.2078 | um2 | the bounding box of dense6t_cell | 7.2078 | 7.2078 | met |
| wrong reads in the write-and-read pattern on the 8x8 tile | at most 0 |  |  |  |  |  | not measured |
| hold static noise margin | no limit | 0.71695 | V | tt temp=-40 | 0.62431 | 0.75684 | measured (stretch) |
| standby leakage of one cell at 1.8 V | no limit | 2903.4 | pA | tt temp=125 | 520.21 | 20088 | measured (stretch) |
| pull-up saturation current | no limit | 84.876 | uA | tt temp=125 | 66.583 | 106.62 | measured (stretch) |
| write-trip current from the read N-curve | no limit | 29.565 | uA | tt temp=-40 | 19.966 | 43.812 | measured (stretch) |
| least collected charge that flips the cell | no limit |  | fC |  |  |  | not measured (stretch) |
