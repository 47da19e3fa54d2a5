# chaband

chaband is a continuous-time band-pass delta-sigma modulator for SKY130, made as the per-element ADC of a phased-array receiver. It digitizes a 2 MHz channel at a 40 MHz IF. The clock is 160 MHz, so the channel sits at fs/4, and the 5-level output d[3:0] is a thermometer code that changes after the falling clock edge.

The loop is second order with the noise transfer function 1 + z^-2. One fully differential two-stage Miller op-amp with its RC network forms the whole resonator, and a 5-bit MIM bank on static pins tunes its centre. The resonator drives a resistive summer and four StrongARM comparators. Three thermometer current-steering DACs close the loop: a half-delayed return-to-zero (HZ) DAC and a return-to-zero (RZ) DAC into the resonator's virtual grounds, and a direct DAC at the summer that compensates the half-period excess loop delay. A constant-gm cell biases the op-amp, and the DAC currents and quantizer thresholds are mirrored from the host's iref.

## Block diagram

```
            Rin                                  summer
 inp  o---/\/\/---+------------------+      +---/\/\/---+-----> 4 x StrongARM ---> SR latches ---+
                  |   single-op-amp  |      |           |          (ck rising)        q[3:0]      |
 inn  o---/\/\/---+   resonator      +------+           +<-- direct DAC <-- d[3:0]               |
                  |  R1C1  R2C2  Cq  |  vop/von                                                    |
                  |  5-bit MIM bank  |                                                             |
                  +<-- HZ DAC <------|------ h[3:0]  (q while clk is low) <-----------------------+
                  +<-- RZ DAC <------|------ r[3:0]  (d while clk is high)                         |
                                                    falling-edge register: d <= q  <--------------+
 tune[4:0] -> bank        iref -> bias (constant-gm, mirrors)        clk -> clocking        d[3:0] -> out
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | analog in | Input, 0.8 Vpp differential full scale, common mode at vcm |
| vcm | analog in | 0.9 V common-mode reference |
| iref | analog in | 10 uA reference current from the host |
| clk | digital in | 160 MHz, 50% duty |
| t0 to t4 | digital in, static | Binary centre-tuning code (t4 is the MSB) |
| d0 to d3 | digital out | Thermometer output (d0 has the lowest threshold), changes after the falling clock edge |

Choose the code on each part at its own supply and temperature, as the one that puts the resonator's peak (the output's noise notch) nearest 40 MHz, and choose it again when the temperature changes, because one code does not hold the centre within 1% from -40 to 85 C. Neighbouring codes lie 1.5 to 2.1% apart. In the drawn-core testbench of the whole chip at typical (the CI run named under Results), a code held from 27 C moves the centre by about +2.4% at -40 C and -3.0% at 85 C. A run of the same testbench at 1.71 and 1.89 V, outside CI, moved it by 0.6% across the supply. The codes in the tables below are those of the simulated corners, and a part needs its own.

## Results

Every figure below comes from the schematic, with the estimated wire loads of each parent, and was made by `.ci/run` (`make check`) on a clean clone on 2026-12-21. Earlier runs of the same circuits gave the same figures, because every seed is fixed, and only the run times below differ between them. ngspice has no noise in transient, so the SNDR covers quantization and distortion only, and the noise figure is a `.noise` estimate with the clock held. The drawn core is not yet in these testbenches. With it in the whole chip, no tuning code brings the resonator centre within 1% at slow transistors, the SNDR fails at tt, at ss_cold and at slow transistors, 85 C, and the CMFB phase margin fails at tt and ff_hot, as the status column says and the section Resonator core layout gives in figures.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Resonator centre error after tuning | within 1% | +0.42% (code 15) | -0.31% (code 3) | +0.29% (code 30) | met on the schematic; fails with the drawn core at slow transistors, see Resonator core layout |
| Op-amp phase margin in the resonator | at least 55 deg | 92.7 | 93.7 | 90.4 | met |
| CMFB phase margin | at least 50 deg | 73.1 | 85.2 | 59.1 | met on the schematic; fails with the drawn core at tt and ff_hot |
| Bias start-up, worst of 10 ns, 1 us, 100 us ramps | at most 2 us | 0.48 us | 0.56 us | 0.41 us | met |
| Input-referred noise, 39 to 41 MHz | at most 45 nV/rtHz | 39.6 | 35.4 | 41.4 | met |
| Transistor SNDR, -6 dBFS, 512 points | at least 40 dB at tt | 48.8 dB | | | met on the schematic; fails with the drawn core |
| Transistor SNDR at every corner | at least 36 dB | 48.8 dB | 40.8 dB | 48.5 dB | met on the schematic; fails with the drawn core at ss_cold and at slow transistors, 85 C |
| Transistor SNDR, four mismatch samples at tt | at least 36 dB | 40.3 to 50.7 dB | | | met |
| Supply power while converting | at most 15 mW at tt | 5.66 mW | 3.98 mW | 8.05 mW | met |
| Model SNDR, agreement, output logic | | | | | not built |

The tone reads -6.02, -6.19 and -5.96 dBFS at the three corners, and -5.57 to -6.04 dBFS on the mismatch samples.

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Op-amp output common mode after a supply ramp | within 50 mV | +0.2 mV | -9.5 mV | +10.5 mV | met |
| Largest step between neighbouring codes | at most 2% | 1.92% | 1.97% | 1.91% | met |
| Signed resonator Q at codes 0, 16, 31 | above 0 | 38.1, 41.0, 59.7 | 25.0, 28.7, 36.2 | 47.7, 48.8, 78.8 | met |
| Signed resonator Q at the chosen code | above 0 | 45.1 | 25.8 | 71.6 | met |
| CMFB loop gain at DC, by double injection | at least 1 | 121 | 145 | 3039 | met |
| CMFB gain margin | at least 6 dB | 11.4 dB | 11.4 dB | 11.9 dB | met |
| Op-amp and summer excess phase at 40 MHz | at most 13 deg | 8.6 | 7.8 | 9.1 | met |
| Op-amp power | at most 5 mW at tt | 4.07 mW | | | met |
| NTF at DC of the sampled loop | at most 2.5 | 1.94 to 2.13 over the corners | | | met |
| Largest NTF pole radius | at most 0.5 | 0.31 to 0.40 over the corners | | | met |
| In-band NTF power against 1 + z^-2 | within 0.5 dB | 0.82 to 4.20 dB over the corners | | | open |
| In-band NTF power added by the coefficients | within 0.5 dB | -0.12 to -0.01 dB over the corners | | | met |
| HZ and direct coefficients against their ideal | at least 0.2 | HZ 0.36 to 0.37, direct 0.25 | | | met |
| Summer pole | at least 320 MHz | 395 to 499 MHz over the corners | | | met |
| Op-amp incremental gain at 0.45 V a side | at least 90% | 85.9% | 83.4% | 86.2% | open |
| Peak op-amp swing a side in the modulator | at most 0.45 V | 0.369 V | 0.380 V | 0.388 V | met |
| Input noise with margin for the drawn core | at most 43 nV/rtHz | 39.6 | 35.4 | 41.4 | met |
| HZ skew | at most 20 ps | 2.6 ps | 7.1 ps | 4.5 ps | met |
| RZ skew | at most 20 ps | 3.2 ps | 4.4 ps | 5.7 ps | met |
| RZ window margin | at least 50 ps | 155 ps | 226 ps | 123 ps | met |
| Wrong codes in the clocking testbench | 0 | 0 | 0 | 0 | met |

The open rows and their reasons are listed in `signoff/pending`, and `doc/failures.md` records each design failure and the crossed-corner runs.

### Run time

Each modulator run of 560 periods at one corner took 751 to 847 s of elapsed time (12.5 to 14.1 minutes) and held at most 461 MB in the clean-clone CI run of commit bf83ea6, with seven of them and the other testbenches sharing eight cores. ngspice's own `rusage` at the end of the modulator testbench prints both figures into its log. The circuits have not changed since. In the clean-clone CI run of commit 49a0b99 the same eight cores also carried four drawn-core modulator runs of `make drawn` and then `make sim`, and the modulator runs took longer:

| Run | tt | ss_cold | ff_hot | Mismatch samples at tt |
|---|---|---|---|---|
| Modulator, elapsed, bf83ea6 | 751 s | 847 s | 788 s | 763 to 788 s |
| Modulator, elapsed, 49a0b99 under the extra load | 1,963 s | 1,982 s | 1,921 s | 1,865 to 1,960 s |
| Modulator, largest memory | 460 MB | 461 MB | 460 MB | 460 MB |

In the run of bf83ea6 the testbenches of `signoff/chaband.toml` took 880 s and its planted fault 75 s, the testbenches of `signoff/core.toml` took 204 s, and the whole of `.ci/run` took 19.9 minutes of elapsed time and 131 CPU-minutes (user and system time of all its processes), so a two-core machine needs about 66 minutes, inside CI's limit. Under the extra load of the run of 49a0b99, `.ci/run` took 47.6 minutes and 222 CPU-minutes. `make sim` on a fresh clone of 49a0b99 with an empty HOME, which overlapped the last 15 minutes of that CI run, gave the same 48.8 dB and took 18.1 minutes and 16.2 CPU-minutes with its set-up, and at most 465 MB. Run alone, one modulator run meets the 12-minute target but not the goal of 8 minutes, and under load every run missed the target, while staying inside the testbench's 40-minute time-out.

## Resonator core layout

The core is drawn by `layout/core.tcl` in Magic with the PDK's device generators, and `make layout` writes it to `build/layout/core.mag` with its GDS. The op-amp fills three rows at the bottom: the nfet sinks and output stage, the input pair with its cascode and the CMFB pair, and the pfet loads with the output pfets. The decoder of the banks sits at the left end of the first and third rows. The input pair is one 18-finger device, interdigitated ABBAABBA in finger pairs, with a shorted dummy finger at each end. Above the op-amp come the row of resistors, the fixed capacitors over the CMFB sense resistors, and the two halves of the tuning bank, the vip side on the left and the vin side on the right. In each half the C2 bank sits next to the corridor and the C1 bank outside it, and the fixed C2 capacitors come first from the corridor, so that mp and mn stay short. The fixed C1 capacitors have short top contacts at their top edge. Each half keeps its switches in an isolated p-well on its virtual ground, under the capacitor units of each bit, with a shorted dummy column of units at each end of its array. The R1 and R2 units of each half stand in one row with a shorted dummy unit at each end. Every dummy capacitor column and dummy resistor is tied to the virtual ground of its half. The nets between the op-amp and the banks run as metal3 spines in a corridor on the axis, with a static net between any two of the resonator's nodes, except that mp runs beside vip and mn beside vin, whose coupling adds to C2. In the routing channels, vip does not take the track beside von, nor vin the one beside vop, because that coupling adds to C1. mp does not run beside von, nor mn beside vop, because that coupling damps the resonator. `doc/core_layout.png` shows the result, drawn by `doc/layout_png.py`.

`signoff/core.toml` signs the core off with DRC, LVS, extraction and two testbenches. The `resonator` testbench (`benches/core_resonator.sp`) tunes the extracted core alone, with its input resistors, 60 fF on each output, 40 fF on each virtual ground and 20 uA of bias from two host generators. The `chip` testbench (`benches/core_chip.sp`) tunes it inside the whole top level, biased by the chip's own constant-gm cell from the host's iref generator and loaded by the quantizer, the DACs and the top level's wires, at -40, 27 and 85 C at each corner. Its operating point starts from the chip state in `benches/chip_state.inc`, which `make chip-state` writes. The planted fault `layout/faults/missing_strap_via.patch` leaves out the via that joins the outer (C1) banks' top plates to their net, and LVS must fail on it.

| Figure, extracted layout, `resonator` testbench | tt | ss_cold | ff_hot |
|---|---|---|---|
| Centre error after tuning (within 1%) | +0.11% (code 10) | -0.73% (code 1) | +0.63% (code 23) |
| Peak at code 0 and code 31 | 47.3, 28.8 MHz | 40.5, 23.7 MHz | 57.0, 36.1 MHz |
| Signed Q at the chosen code | 9.5 | 8.6 | 12.0 |

In the whole chip, the `chip` testbench gives these centre errors after tuning, against the limit of 1% (row `chip_centre`):

| Corner | -40 C | 27 C | 85 C | Status |
|---|---|---|---|---|
| tt, 1.8 V | -0.02% (code 11) | +0.61% (code 9) | -0.79% (code 8) | met |
| ss, 1.71 V, R and C high | -3.57% (code 0) | -5.73% (code 0) | -8.65% (code 0) | fails |
| ff, 1.89 V, R and C low | +0.33% (code 28) | +0.56% (code 26) | -0.71% (code 25) | met |

At slow transistors code 0, the highest centre of the bank, stays below 40 MHz. The kit's R and C spread 1.68:1 over the corners and -40 to 85 C, and the op-amp's finite gain-bandwidth pulls the centre down most at slow transistors, hot. Four attempts to mend it are recorded in the section "Drawn core in the whole top level" of the design failures, and the row stays open.

These figures come from the extracted layout, in the CI run named above. The core covers 230 by 188 um (43,300 um2). Magic extracts 3.40 pF of wiring capacitance in all, and these loads on the resonator's nodes, against the estimates that the schematic carries:

| Net | Extracted | Estimate |
|---|---|---|
| vip, vin | 203, 200 fF | 35 fF |
| vop, von | 280, 278 fF | 30 fF |
| mp, mn | 138, 137 fF | 28 fF |

About half of the output load is the metal of the output devices themselves (W = 560 um and 180 um), and the switch wells add 44 fF to each virtual ground. The parasitics move the bank's range down by about 10% against the core's schematic, so ss_cold is tuned at code 1 with one code left above it, and its step of 2.1% there means that the nearest code can sit up to 1.04% off. Note that Magic gives a transistor whose drain and source are one net the whole diffusion area of that net. The bank's dummies on von and vop carry the output stage's drain area that way, which puts about 30 um2 of junction between each output and its virtual ground in the extracted netlist. This, and not the wiring, holds the extracted Q far below the schematic's 44 (see the section "Drawn core" of the design failures).

`make drawn` runs the stability and modulator testbenches of `signoff/chaband.toml` with the drawn core in the whole chip, outside CI, at tt, ss_cold, ss at 1.71 V and 85 C (ss_hot of `benches/drawn.toml`) and ff_hot. Its decks are written from the schematic core's into `build/drawn/`, with the extracted core's flat node names. Its run on the circuits of this commit, made beside the CI run named under Results, gave:

| Figure, drawn core in the whole chip | tt | ss_cold | ss, 1.71 V, 85 C | ff_hot |
|---|---|---|---|---|
| Transistor SNDR, -6 dBFS, 512 points | 38.7 dB | 35.7 dB | 33.7 dB | 39.4 dB |
| Op-amp phase margin in the resonator | 90.9 deg | 93.1 deg | 92.6 deg | 88.5 deg |
| CMFB phase margin | 49.1 deg | 62.1 deg | 53.3 deg | 33.8 deg |

## Tools

chaband needs the machine's `signoff` command, ngspice, xschem, Magic and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list of open items in `signoff/pending`.

On a fresh machine two commands do all the set-up and the main work. Each checks the tools first and installs the Python packages of `requirements.txt`:

| Command | What it does |
|---|---|
| `make sim` | Runs the modulator testbench at the typical corner, with its progress each minute, and prints its SNDR, signal level, peak swing and power |
| `make check` | Draws the core, runs the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The other targets are for design work:

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaf cells into `build/xschem/` |
| `make layout` | Draws the resonator core in Magic into `build/layout/` (the view, its GDS and the LVS schematic) |
| `make decisions` | Runs 40 periods of the modulator at tt and compares its decisions with the tight-tolerance record in `benches/decisions_tight.txt` |
| `make decisions-record` | Makes that record again after a change to the circuit |
| `make crossed` | Runs the shortest testbench of each block at the crossed corners of `benches/crossed.toml`, outside CI |
| `make drawn` | Runs the stability and modulator testbenches with the drawn core in the whole chip at four corners, outside CI, and prints their figures |
| `make chip-state` | Writes the chip-state nodesets of the drawn-core testbench (`benches/chip_state.inc`) again after a change to the blocks around the core |

`.ci/run` installs what it uses and calls `make check`. The xschem leaf cells were first written by a script that is not part of the repository, and have been edited as schematics since.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: opamp, cap_bank, comparator, dac_cell, clocking, bias |
| `spice/` | Hand-written levels above them: core, resonator, quantizer, dac, chaband, each with its estimated wire loads |
| `benches/` | ngspice testbenches, the host's iref generator and the tuning search |
| `scripts/` | The tool check, the runners of `make sim`, `make crossed` and `make drawn`, and the chip-state generator |
| `chaband/` | Python: spectrum, coefficient solve, loop, tuning pick, ngspice reader, modulator post-processing |
| `tests/` | pytest tests of the Python code, with their inputs in `tests/cases/` |
| `layout/` | Magic Tcl scripts that draw the resonator core, and its planted layout fault |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | Design review (`design_review.rst`), design failures (`failures.md`) and the core layout picture with its generator |
