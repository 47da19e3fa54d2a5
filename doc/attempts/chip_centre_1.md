# Centre of the drawn core in the chip, attempt 1: smaller fixed capacitors

## Change
The fixed C1 and C2 capacitors (six 16.865 um units) were cut to 0.92, 0.90 and 0.88 of their area, which moves the bank's range up and widens it, since the bank's units then make a larger share of C1 and C2. The bank, the op-amp and the constant-gm bias stayed as built.

## Run
Copies of the extracted core, before its dummies were tied, with the unit sizes edited and the eight floating dummy nets tied to vss through 1 GOhm so that the operating point converges. Each copy ran the full 32-code search of the drawn-core testbench in the whole top level, at tt (1.8 V), ss (1.71 V, R and C high) and ff (1.89 V, R and C low), each at -40 and 85 C. The copies and their decks were kept outside the repository.

## Result
Centre error of the nearest code, and the largest step between neighbouring codes over the six runs:

| Fixed C | tt, -40 C | tt, 85 C | ss, -40 C | ss, 85 C | ff, -40 C | ff, 85 C | Largest step |
|---|---|---|---|---|---|---|---|
| 1.00 (as built) | +0.30% (11) | -0.50% (8) | -3.27% (0) | -8.37% (0) | +0.56% (28) | -0.51% (25) | 2.07% |
| 0.92 | +0.50% (14) | -0.43% (11) | +0.09% (1) | -3.20% (0) | -0.12% (31) | +0.30% (27) | 2.16% |
| 0.90 | +0.12% (15) | -0.71% (12) | -0.46% (2) | -1.82% (0) | +0.76% (31) | -0.10% (28) | 2.18% |
| 0.88 | -0.62% (16) | +0.46% (12) | +0.94% (2) | -0.39% (0) | +1.65% (31) | -0.70% (29) | 2.21% |

## Outcome
No size holds both ss at 85 C and ff at -40 C, and every size below 1.00 takes the step at code 0 past the 2% of `tuning_step`. The schematic core, whose range lies about 10% above the drawn one, would also lose its code at ff_hot (now code 30 of 31). Not adopted.
