# Centre of the drawn core in the chip, attempt 3: constant-gm cell deeper in strong inversion

## Change
In the constant-gm cell the beta-multiplier devices MA and MB were given a quarter of their W/L (W = 2 and 8 um at L = 4 um) and RB twice its length (40.4 um), so that the cell works deeper in strong inversion and its current rises faster with temperature, as 1/(mu R^2). The cell stays a constant-gm cell. A second run added the smaller fixed capacitors of attempt 1.

## Run
The same copies and six runs as in attempt 1.

## Result

| Corner | Op-amp bias | Fixed C 1.00 | Fixed C 0.90 | Fixed C 0.88 |
|---|---|---|---|---|
| tt, -40 C | 15.1 uA | +0.00% (10) | -0.18% (14) | -0.56% (15) |
| tt, 85 C | 23.8 uA | -0.06% (8) | -0.27% (12) | -0.69% (13) |
| ss, -40 C | 12.7 uA | -5.34% (0) | -0.77% (1) | +0.62% (1) |
| ss, 85 C | 19.8 uA | -7.89% (0) | -1.27% (0) | +0.17% (0) |
| ff, -40 C | 18.8 uA | +0.54% (27) | -0.51% (31) | +0.37% (31) |
| ff, 85 C | 30.2 uA | -0.16% (25) | +0.25% (28) | -0.35% (29) |
| Largest step | | 2.04% | 2.15% | 2.17% |

## Outcome
The faster temperature law lifts the hot corners but lowers the cold ones, because the cold current falls from 14.4 to 12.7 uA at ss. With the fixed capacitors at 0.88 every run holds within 0.69%, but the steps reach 2.17%, past the 2% of `tuning_step`, and the schematic core would lose its code at ff_hot as in attempt 1. The lower cold current would also move every ss_cold row of the schematic. Not adopted.
