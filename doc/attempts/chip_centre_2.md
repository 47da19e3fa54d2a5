# Centre of the drawn core in the chip, attempt 2: op-amp biased from the host's iref

## Change
The op-amp took 20 uA from the host's iref generator (two generators, each 1.2 V across a res_high_po) in place of the constant-gm cell's output, so that its bias follows only the poly resistance and not the transistors. Everything else stayed as built.

## Run
The same copies and six runs as in attempt 1, with the fixed capacitors as built.

## Result

| Corner | Op-amp bias | Centre error (code) | Largest step |
|---|---|---|---|
| tt, -40 C | 20.7 uA | -0.28% (13) | 2.01% |
| tt, 85 C | 19.5 uA | +0.58% (6) | 1.93% |
| ss, -40 C | 18.8 uA | +0.66% (0) | 2.13% |
| ss, 85 C | 17.7 uA | -9.41% (0) | 1.95% |
| ff, -40 C | 23.5 uA | -0.02% (29) | 1.85% |
| ff, 85 C | 22.1 uA | -0.23% (23) | 1.91% |

## Outcome
The host's current falls as the poly resistance rises with temperature, so the gain-bandwidth falls at the hot end and ss at 85 C moves further down than with the constant-gm cell (-8.37%). Not adopted.
