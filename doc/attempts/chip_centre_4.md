# Centre of the drawn core in the chip, attempt 4: more gain-bandwidth

## Change
- The Miller capacitors CC1 and CC2 went from 22 to 17 cells, and Cq from three 2.3 um cells to three 2.02 um cells, so that Cq keeps its ratio to CC. The op-amp's gain-bandwidth rises, and its pull on the centre shrinks most where it was largest, at slow transistors, hot.
- The constant-gm cell took the beta-multiplier of attempt 3 (MA and MB at W = 2 and 8 um, L = 4 um, RB 40.4 um long), so its current rises with temperature (12.7 uA at ss, -40 C, 19.8 uA at tt, 27 C and 30.2 uA at ff, 85 C into the op-amp's reference diode).
- The fixed C1 and C2 units went to 16.18 um (0.92 of their area), which moves the bank's range up and widens it.
- The CMFB sense divider to vcm went from one third to one sixth (RT 4 kOhm instead of 10 kOhm, CT 8 by 8 um instead of 5 by 2 um), because the smaller Miller capacitors alone took the CMFB phase margin of the drawn core at tt from 49 to 15 degrees.
- The schematic's `core_wires` took its loads from the extraction (100, 238 and 99 fF to ground on vip, vop and mp, 35 fF across C1 and 60 fF across C2 a side, with each coupling to a bank unit's switch node counted as coupling to the unit's other plate), so that the schematic core's range follows the drawn one.

## Runs
Copies of the repository with each trial edit, drawn by `make layout` and extracted by signoff, ran code 0 and code 31 of the drawn-core testbench in the whole top level at tt, ss (1.71 V) and ff (1.89 V), each at -40 and 85 C, and the stability testbench with the drawn core, its deck derived as `make drawn` derives it, at tt, ss_cold, ss at 1.71 V and 85 C, and ff_hot. The centre at code 0 at ss, 1.71 V, 85 C (s) and at code 31 at ff, 1.89 V, -40 C (f) bound the tuning range, and a code exists at every corner when s is at least -1% and f at most +1%. The copies and their decks were kept outside the repository.

| Trial | s | f | Op-amp margin, worst | CMFB margin, tt and ff_hot |
|---|---|---|---|---|
| As built | -8.65% | -3.70% | 88.5 deg | 49.1, 33.8 deg |
| CC 11 cells | -1.47% | +0.38% | 65.5 deg | 15.2, 4.8 deg |
| CC 11 cells, Cq 1.63 um | -2.34% | -0.17% | 65.2 deg | 20.7, 9.6 deg (code 0) |
| CC 14 cells, Cq 1.83 um | -4.16% | -1.13% | 72.1 deg | 30.0, 17.4 deg (code 0) |
| CC 11 cells, Cq 1.63 um, fixed C 0.92 | +3.56% | +3.46% | 66.4 deg | 21.3, 10.2 deg (code 0) |
| CC 11 cells, divider one sixth | -1.47% | +0.38% | 65.5 deg | 29.7, 17.4 deg |
| CC 11 cells, RZ twice as long | | | 56.3 deg at ss_cold | 20.5 deg at ss_cold |
| Fixed C 0.92 | -3.50% | -0.34% | | |
| Attempt 3 bias, fixed C 0.92 | -2.98% | -1.59% | none above the resonance at tt and ss_cold | 50.1, 33.6 deg |
| Attempt 3 bias, fixed C 0.92, CC 16 cells | +1.06% | +0.86% | 77.5 deg | 33.5, 19.0 deg |
| Attempt 3 bias, fixed C 0.92, CC 18 cells | | | none above the resonance at ss_cold | |
| Attempt 3 bias, fixed C 0.92, CC 17 cells, Cq 2.02 um, divider one sixth (the candidate) | -0.01% | +0.21% | 79.1 deg | 51.9, 35.4 deg |
| The candidate with 15% more op-amp current | +1.67% | +1.39% | 75.1 deg | 52.2, 39.8 deg (code 0) |

Empty cells were not run.

The candidate then ran in full:
- The `chip` testbench of `signoff/core.toml` found a code within 1% at every corner and temperature, from -0.73% to +0.87%, and at the other supply of each process (tt at 1.71 and 1.89 V, ss at 1.89 V, ff at 1.71 V, each at -40 and 85 C) from -0.82% to +0.76%. Its steps reached 2.19%, and the core testbench's 2.22% at ss_cold.
- The drawn core passed DRC and LVS, and its extracted Q at the chosen code was 11.0, 9.2 and 14.1 at tt, ss_cold and ff_hot.
- The stability testbench with the drawn core gave an op-amp margin of 79.1 to 89.8 degrees at its own crossing above the resonance (136 to 302 MHz), and a CMFB margin of 51.9, 66.4, 54.6 and 35.4 degrees at tt, ss_cold, ss at 85 C and ff_hot.
- The modulator testbench with the drawn core (`make drawn`) gave 38.5 dB at tt, 33.2 dB at ss_cold, 41.0 dB at ss, 1.71 V, 85 C and 44.3 dB at ff_hot, against 40 dB at tt and 36 dB at every corner.
- The schematic modulator testbench of `signoff/chaband.toml`, with the estimates from the extraction, gave 39.6 dB at tt, 36.2 dB at ss_cold and 41.4 dB at ff_hot. The schematic's Q at the chosen code fell to 19.7, 16.4 and 25.7, and the loop testbench's in-band NTF power to 5.4, 6.6 and 3.8 dB over 1 + z^-2, of which the coefficients add -0.3 to -0.4 dB. The schematic's centre, steps (1.94 to 1.96%), phase margins (76.8 to 87.2 and 55.7 to 82.6 degrees), noise (36.3 to 41.2 nV/rtHz) and op-amp power (4.07 mW) held their rows.

## Outcome
The candidate meets the centre at every corner, and against `make drawn` on the design as built (38.7, 35.7, 33.7 and 39.4 dB) it lifts ss, 1.71 V, 85 C to 41.0 dB and ff_hot to 44.3 dB, holds tt at 38.5 dB, under 40 dB like the design as built, and lowers ss_cold to 33.2 dB. The schematic with estimates that carry the extraction fails the 40 dB of `sndr_typical`. Not adopted. These runs do not isolate which of the changes costs the SNDR, and the linear loop testbench sees only the lower Q. ss_cold is the one corner where the candidate gives the op-amp less current than before and a lower crossing above the resonance (136 against 155 MHz). The next steps are a solve of the DAC coefficients against the resonator with the extraction's loads, and the candidate with the op-amp current set between the two runs above.
