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

## Results

Every figure below comes from the schematic (no layout is drawn yet) and was made by `make check` on a clean clone on 2026-12-19, the same run as CI's. ngspice has no noise in transient, so the SNDR covers quantization and distortion only, and the noise figure is a `.noise` estimate with the clock held.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Resonator centre error after tuning | within 1% | +0.42% (code 12) | -0.68% (code 0) | +0.40% (code 28) | met |
| Op-amp phase margin in the resonator | at least 55 deg | 96.4 | 100.3 | 91.9 | met |
| CMFB phase margin | at least 50 deg | 70.2 | 79.1 | 62.7 | met |
| Bias start-up, worst of 10 ns, 1 us, 100 us ramps | at most 2 us | 0.55 us | 0.60 us | 0.50 us | met |
| Input-referred noise, 39 to 41 MHz | at most 45 nV/rtHz | 43.1 | 38.6 | 44.8 | met |
| Transistor SNDR, -6 dBFS, 512 points | at least 40 dB at tt | 37.3 dB | | | open |
| Transistor SNDR at every corner | at least 36 dB | 37.3 dB | 26.2 dB | 35.8 dB | open |
| Transistor SNDR, four mismatch samples at tt | at least 36 dB | 29.5 to 38.7 dB | | | open |
| Supply power while converting | at most 15 mW at tt | 6.08 mW | 4.39 mW | 8.52 mW | met |
| Model SNDR, agreement, output logic | | | | | not built |

The project's own rows from the second plan review:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Op-amp output common mode after a supply ramp | within 50 mV | +13.4 mV | +19.7 mV | -35.0 mV | met |
| Largest step between neighbouring codes | at most 2% | 1.77% | 3.58% | 1.75% | open |
| Signed resonator Q at codes 0, 16, 31 | above 0 | 179, 97, 136 | 45, 42, 45 | -589, 238, 739 | open at ff_hot code 0 |
| Signed resonator Q at the chosen code | above 0 | 119 | 45 | 300 | met |

Each modulator run of 560 periods took 24 to 26 minutes of one core, with seven of them sharing eight cores. The resonator testbench, with its 32-code search, took 3 to 4 minutes. The open rows and their reasons are listed in `signoff/pending`, and `doc/failures.md` records what was tried on the SNDR.

## Resonator core layout

The core is drawn by `layout/core.tcl` in Magic with the PDK's device generators, and `make layout` writes it to `build/layout/core.mag` with its GDS. The op-amp fills three rows at the bottom: the nfet sinks and output stage, the input pair with its cascode and the CMFB pair, and the pfet loads with the output pfets. The decoder of the banks sits at the left end of the first and third rows. The input pair is one 18-finger device, interdigitated ABBAABBA in finger pairs, with a shorted dummy finger at each end. Above the op-amp come the row of resistors, the fixed capacitors over the CMFB sense resistors, and the two halves of the tuning bank, the vip side on the left and the vin side on the right. Each half keeps its switches in an isolated p-well on its virtual ground, under the capacitor units of each bit, with a shorted dummy column of units at each end of its array. The R1 and R2 units of each half stand in one row with a shorted dummy unit at each end. The nets between the op-amp and the banks run as metal3 spines in a corridor on the axis, with a static net between any two of the resonator's nodes. `doc/core_layout.png` shows the result, drawn by `doc/layout_png.py`.

`signoff/core.toml` signs the core off with DRC, LVS, extraction and the `resonator` testbench (`benches/core_resonator.sp`). The testbench tunes the extracted core alone, with its input resistors, 60 fF on each output, 40 fF on each virtual ground and 20 uA of bias from two host generators. The planted fault `layout/faults/missing_strap_via.patch` leaves out the via that joins the outer banks' top plates to their net, and LVS must fail on it.

| Figure, extracted layout | tt | ss_cold | ff_hot |
|---|---|---|---|
| Centre error after tuning (within 1%) | -0.32% (code 10) | +0.94% (code 0) | +0.25% (code 23) |
| Peak at code 0 and code 31 | 47.1, 28.7 MHz | 40.4, 23.6 MHz | 56.7, 35.9 MHz |
| Signed Q at the chosen code | 8.5 | 7.6 | 10.5 |

The core covers 230 by 186 um (42,800 um2). Magic extracts 3.40 pF of wiring capacitance in all, and these loads on the resonator's nodes, against the estimates that the schematic carries:

| Net | Extracted | Estimate |
|---|---|---|
| vip, vin | 179, 182 fF | 35 fF |
| vop, von | 255, 258 fF | 30 fF |
| mp, mn | 155, 149 fF | 28 fF |

About half of the output load is the metal of the output devices themselves (W = 560 um and 180 um), and the switch wells add 44 fF to each virtual ground. The parasitics move the bank's range down by about 10% against the core's schematic, so ss_cold is tuned at code 0 with no code left above it, and its step of 2.1% there leaves the nearest code close to the 1% limit. Note that Magic gives a transistor whose drain and source are one net the whole diffusion area of that net. The bank's dummies on von and vop carry the output stage's drain area that way, which puts about 30 um2 of junction between each output and its virtual ground in the extracted netlist.

## Tools

chaband needs the machine's `signoff` command, ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaf cells into `build/xschem/` |
| `make sim` | Runs the modulator testbench at the typical corner and prints its SNDR and power |
| `make layout` | Draws the resonator core in Magic into `build/layout/` (the view, its GDS and the LVS schematic) |
| `make check` | Runs the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs the Python packages (`requirements.txt`) and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: opamp, cap_bank, comparator, dac_cell, clocking, bias |
| `spice/` | Hand-written levels above them: core, resonator, quantizer, dac, chaband, each with its estimated wire loads |
| `benches/` | ngspice testbenches, the host's iref generator and the tuning search |
| `chaband/` | Python: spectrum, coefficient solve, loop, tuning pick, ngspice reader, modulator post-processing |
| `tests/` | pytest tests of the Python code, with their inputs in `tests/cases/` |
| `layout/` | Magic Tcl scripts that draw the resonator core, and its planted layout fault |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `doc/` | Design review (`design_review.rst`), design failures (`failures.md`) and the core layout picture with its generator |
