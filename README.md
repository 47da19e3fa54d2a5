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

RESULTS_TABLE

## Tools

chaband needs the machine's `signoff` command, ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaf cells into `build/xschem/` |
| `make sim` | Runs the modulator testbench at the typical corner and prints its SNDR and power |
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
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Design review, design failures |
