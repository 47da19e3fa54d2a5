# Design failures

Each entry is a failure met while designing, with its cause and the fix that went into the design.

## System

- **Unit currents 8% high in the first block targets.** The in-band fundamental of a half-period pulse at fs/4 was taken with the sinc argument of a full-period pulse, which gave 0.416 instead of 0.45 per unit coefficient current, and the first blocks put the -6 dBFS tone at 0.84 level. The DAC cells and the ladder are now sized from the solve of the fitted resonator (see "Loop, second round"), and the tone lands within 0.2 dB of -6 dBFS at every corner.
- **Resonator poles in the right half-plane on the whole chip.** With stand-in loads of 150 fF per virtual ground the resonator had Q of 120 to 230, but with the real DACs, bias and wiring it measured Q of -72 to -184 (negative damping) at tt. Capacitance on the virtual grounds adds Q enhancement through the op-amp's excess phase, as Cq does, and the DAC return sources (W = 4 um in every one of 136 cells) put about 400 fF there. The return sources are now 1 um wide, and Cq is two Miller-cap cells instead of three. A sweep of Cq on the whole chip at code 13 gave Q of -184, 122, 46 and 28 for three, two, one and no cells.
- **Modulator SNDR below 40 dB at tt (open).** The first whole-chip runs gave 37.8 dB (resonator with negative damping), 35.0 dB (damping fixed, the committed design), 36.5 dB and 34.4 dB (op-amp bias raised to 30 and 40 uA, not kept). The resonator alone is linear and matches its AC response: a kick with the clock held rang down with Q = 122, the same as AC. With the loop running, the codes carry a slowly wandering offset of up to 1.5 levels, the resonator outputs swing 0.35 to 1.48 V (about 0.55 V a side, where the op-amp's gain has fallen to about 70%), and the virtual grounds step by up to 100 mV at the DAC edges. A fit of the quantizer input to the codes gave a loop response rotated and damped against the ideal 1 + z^-2 loop. The cause is not settled. The next step is the plan's own: fit the simulated resonator, op-amp delay included, derive the DAC coefficients from it by the continuous-to-discrete solve, and reduce the resonator swing.
- **Newton iteration fails on the op-amp (open).** The operating point of the whole chip never converges by Newton iteration alone, and each analysis falls back to gmin stepping. The op-amp with resistive feedback fails alone, while the bias cell and the quantizer, clocking and DACs together converge at once. In the sign-off run the noise testbench's operating point fell back further, to ngspice's transient method, at tt and ss_cold, which signoff notes. Its latch nodes are held by the testbench switches, so the code is right, but the figure rests on that fallback until the cause is found.
- **Latches metastable in the tuning search.** ngspice's Newton iteration fails on the op-amp and falls back to gmin stepping, which ignores nodesets, so every register and SR latch node settled near 0.73 V, between the rails. 100 nA tip currents were not enough either. The testbench now holds each latch node at its rail through 10 kOhm bench switches that open 10 ps into a transient, and the rail check of the search still stops the deck if any node is between the rails.
- **Tuning search of 7 minutes.** Each alterparam and reset starts the operating point from scratch, and the first version swept every code twice. The search sets the pins with alter and takes one AC sweep a code, with a parabola through the three points around the peak.
- **Modulator run of about 47 minutes.** A 20 ps maximum step over 560 periods gave 13,000 points for every 40 periods at 23 ms each. With a 500 ps maximum step, ngspice still resolves the clock edges by its own step control, and the first 38 decisions of a 40-period run were identical for maximum steps of 20, 50, 100, 250 and 500 ps.
- **Tuning sweep too narrow at the corners.** The search swept 28 to 55 MHz, and code 31 at ss_cold and code 0 at ff_hot peak outside it, which gave a false peak at the edge and a false Q near zero. The sweep covers 24 to 64 MHz.

## DACs and bias

- **m on a parent instance did not scale a fixed-width resistor.** The res_high_po_0p69 wrapper ignores m, so a multiplied unit kept one resistor and its current did not scale. The cells use the generic res_high_po with W, where m works.
- **Cascode bias out of the feeding mirror's range.** A regular-Vt cascode put vcn at 1.33 V and drove the degenerated PMOS copy that feeds it into triode. The cascode and its diode are lvt, fed from a mirror with lighter degeneration.
- **No headroom under the return replicas at ss_cold.** vbp falls to 0.36 to 0.44 V there, and a degenerated copy of the DAC sink does not fit below it. Plain iref mirrors sink the replica diodes, and a PMOS mirror feeds the DAC replicas.
- **Regular-Vt steering switch acted as a follower at ss_cold.** With its gate at 1.71 V it held the cascode drain at 0.70 V, leaving the cascode 0.07 V. The steering switches are lvt.
- **Start-up sense device stayed on at ss_cold.** A regular-Vt sense transistor did not pull its node low at a 0.66 V gate, so the kick stayed on and shifted ibop. The sense device is lvt, W 2 um, L 1 um.
- **DAC bias settled in 2.47 us.** A 25 kOhm and 5 pF filter on vbn, charged by a slew-limited 10 uA replica, set the time. The series resistor is gone, the replica runs at 20 uA and the capacitor is 1 pF.
- **Direct DAC out of range at the summer nodes.** With 0.45 V of degeneration there is no headroom over the 0.65 to 1.15 V of sp and sn. The direct cells run at half current on their own bias nodes.
- **DAC noise over budget at 0.3 V of degeneration** (34.5 nV/rtHz). The sinks and the returns both drop 0.45 V across their resistors.

## Resonator core

- **PMOS second stage with low gain.** Its output conductance gave a DC gain of 45 dB and a large first-stage output capacitance. The second stage is NMOS with lvt PMOS current sources.
- **Loop-gain plateau at the resonance.** At about 400 MHz of GBW the loop gain above the resonance sat near 1, so the highest unity crossing fell on the resonance itself, with about 5 degrees of phase margin. GBW is about 730 MHz at 40 MHz.
- **Q read from the -3 dB width passed right-half-plane poles.** A duplicate .param in a trial deck overrode the swept Cq, and the width reported Q = 9 for poles in the right half-plane. The resonator testbench takes Q with its sign from the phase slope at the peak.
- **CMFB phase margin of 21 to 45 degrees**, worst at ff_hot, from the CMFB diode-node pole, the sense-node pole and a positive common-mode loop through the network and the input pair's tail. The CMFB pair is smaller, a one-third lead divider goes to vcm, and the nulling resistor is 980 Ohm instead of 738 Ohm. The margin is now 64 to 78 degrees.
- **CMFB tail in triode at 100 uA a side**, which put the output common mode at 1.24 V. The pair runs at 50 uA a side.
- **Bank switches with their body at vss.** The body effect at a 0.9 V source gave 16.4 kOhm um of on-resistance at ss_cold. The body is tied to the virtual ground (4.4 kOhm um), which needs an isolated p-well in the layout.
- **Floating bank nodes.** gmin pulled the off nodes to 0 to 0.26 V, and leakers to vcm with a resistance near 1/(omega C) made Q 6 to 10. A weak PMOS across each off capacitor holds its bottom node at the top plate's DC level.
- **Off-switch overlap capacitance on mp.** It made Q depend on the code. Small NMOS dummies on the top plate add channel capacitance only while their bit is on.
- **Slices through a series t4 switch.** The slice switch's channel loaded mp (Q 31 to 45). Each slice has its own switch gated by its bit and t4.
- **Slow DC sweep under ngspice's HSPICE compatibility mode.** The op-amp deck's DC sweep took 93 s (190,000 iterations). The output swing is taken from operating points instead.

## Quantizer and clocking

- **StrongARM hysteresis of 5 to 10 mV.** The latch drove a NAND SR latch directly, whose gate load depends on its state. Inverters now sit between the latch and the SR latch.
- **Thresholds pulled by input channel charge.** With 16 input gates on the shared summer and ladder, the +132 mV threshold moved to +230 mV. A double-tail latch and charge-cancelling dummies did not cure it. Each comparator input has its own track-and-hold with equal capacitors on the signal and threshold sides.
- **Standard-Vt pass gates too weak at ss_cold.** At 1.71 V and -40 C they were nearly off at 0.9 V and the hold nodes kept several mV of memory. The pass gates are lvt.
- **Hold reconnect disturbing the ladder.** The switches reconnected while the input devices were still on and dumped charge into the 55 kOhm ladder top (about 3 mV of threshold error). NOR(ck, ckd) closes them after the input stage resets, and each ladder node has 1 pF.
- **Latch offset of 19 mV** with 1 um latch devices. They are 4 um wide, giving about 8 mV for a lone comparator.
- **Unit skew of 61 ps in the clocking cell.** The register's slave nodes rose slower than they fell and the NOR and NAND paths were unequal. Wider pass-gate PMOS, cross-coupled pairs on the complementary outputs and tuned P/N ratios bring it to 13 ps or less.
- **Comparator offset sigma 14.1 mV against a 13 mV target (open).** 32 mismatch samples of the four comparators inside the quantizer gave 14.1 mV, against 6 to 8 mV for a lone comparator, and larger input pairs (8/0.4) gave 13.7 mV. The extra comes from the quantizer surroundings and is not explained yet.
- **Poly resistors taken as fixed under mismatch (wrong reading).** An operating point of the quantizer gave identical ladder voltages for seeds 1 to 8, and the entry concluded that the mismatch rows carry no resistor mismatch. How that run loaded the models is not recorded. A deck that calls the kit's sky130.lib.spice directly gives exactly that result, because its res_high_po model is silent and does not vary with the seed. Under the kit's combined models, which `signoff sim` and `signoff run` load, res_high_po makes thermal noise in .noise and varies with the mismatch seed, so the mismatch rows do carry the mismatch of Rin, the summer, the ladder and the DAC degeneration. Noise and mismatch are judged only through signoff.

## Resonator core, second round

- **Positive common-mode loop through the tail.** The tail's output resistance (about 31 kOhm) against the very high common-mode impedance at the first-stage outputs made a positive CM loop with a gain of 26 to 30 at DC, so the CMFB loop was only conditionally stable. A cascoded tail alone cut the inner loop to 5 to 9. The tail is cascoded and the first stage has a load that only the common mode sees (M5A and M6A, gated from a 1.6 MOhm midpoint of the first-stage outputs). The double-injection CM loop gain at DC is now +125 to +927 over the corners.
- **Return ratio by gm cancellation read falsely.** The first stability bench cancelled the load's gm to read the CM loop, and a 2% error in the cancelled gm left part of the strong CMFB loop active. Both loops are measured by double injection across small kit poly resistors (6 Ohm in series with the pair's gates, 48 Ohm between the CMFB output and the load gates).
- **CMFB offset of -80 mV at ff_hot.** M13C ran in triode, so the M3 to M13 ratio was 2.72 instead of 2.4. M3 and M13 moved to L = 0.5 um, which leaves -17 to +3 mV.
- **Newton iteration failed at ss_cold with the typical nodesets.** cmc and vbp move by 0.2 to 0.4 V over the corners. Nodesets at mid-range (cmc 0.77 V, vbp 0.93 V) converge at every corner, and the bench switches on the latch nodes are gone.
- **Noise run without data.** The lean search's save list carried over into the noise analysis ("no data saved"). The search clears it with `delete all`.
- **Start-up figure of 2 to 5 us that was not real.** Trapezoidal integration rang from point to point on the resonator nodes with the real loads, which moved the DAC currents by 2%, and the sample at the dip's corner was also counted. The startup testbench integrates with Gear and closes the first window 1 ns before the dip.
- **Tuning steps over 2% at the MSB and bit-3 transitions** (2.15% and 1.97%). Off-switch capacitance adds to those steps. Unit-size MSB cells and 0.99-unit bit-3 cells bring every step to 1.97% or less.
- **Code 0 lost its op-amp crossing above the resonance.** With the fixed capacitors cut and the pair at L = 1 um, the loop gain above the resonance peaked at 0.96. The pair went back to L = 0.8 um, W = 64 um. The crossing is thin at ff_hot, and more capacitance on the virtual grounds or a larger Cq removes it.
- **Q of about 50 after the excess phase fell.** Cq went from two to three cells. At 3.5 cells code 0 lost its crossing again at ss_cold.
- **Tuning range (open).** ss_cold at code 3 or above together with ff_hot at code 28 or below cannot be had with every step at 2% or less. At equal code ff_hot resonates 1.53 times higher than ss_cold, and a fit of the peaks gives 2.09 to 2.14% steps at best with two segments (1.94% with three). The fixed capacitors put ss_cold at code 3 and ff_hot at code 30.
- **Op-amp swing (open).** The incremental gain at 0.45 V a side is 84 to 86% of its small-signal value, against 90%. Larger output devices and more current in the class-A output stage stalled at about 87% within the 5 mW budget.

## Loop, second round

- **A second copy of the resonance in the direct path.** The direct current reaches the resonator through the op-amp's output impedance, so the summer response also holds the 40 MHz pole. Fitted apart, each path got its own copy of the pole, and the sampled loop kept a nearly uncontrollable mode at radius 0.99. Both responses are fitted with common poles (vector fitting), so they share their states as in the circuit.
- **Spare fit poles standing in as slow modes.** An order-9 fit at ss_cold placed a pole at 4.5 MHz that carried about 1e-4 of the response, and it came out as an NTF pole at 0.84. Poles that carry less than 1e-3 of every response are pruned, and the residues are fitted again.
- **Solve against 1 + z^-2 with a damped resonator.** With Q from 37 to 113, the decaying tail dominated the minimax error (0.97) and pushed the NTF at DC to 2.8. Each corner's target now places the NTF zeros on that corner's own resonator pole. The worst error is 0.098, and the set (-0.155, +1.080, +0.100 of a level) is close to the plan's.
- **HZ and RZ edges not separable.** Both DACs sum into vip and vin, and the HZ fall and the RZ rise coincide. The DAC is split into three sub-DACs, so the edge testbench reads each one alone.
- **Direct DAC bias settles slowly at ss_cold.** At the operating point vbnd sits at 1.10 V and a direct unit carries 10.8 uA. Under switching it settles to 0.97 V and 7.9 uA only after about 25 periods, so a 14-period transient read the direct DAC 25% high. The edge transient runs 40 periods and reads the last 12.
- **Tone below its planned level.** Sizing by the DAC fundamental alone put the tone at -6.42 dBFS at tt, because the loop's gain at 40.3125 MHz is finite with Q of 66. The solve picks the cell counts by the tone level that the sampled loop predicts, and the tone then read -5.89 dBFS.
- **Fewer DAC cells lowered Q.** Going from 136 to 88 cells on the virtual grounds cut their capacitance from 466 fF to 317 fF a side, and that capacitance had added Q enhancement. Q at tt fell from about 204 to 66, so Cq must be tuned again on the merged design.
- **Summer pole below 8 f0 with the first direct DAC.** With the 3.3 kOhm summer and the first cut's 48 direct cells, the pole sat at 309 MHz at tt. With the 20 solved cells it is at 398 MHz.
- **In-band NTF power set by the resonator, not the coefficients.** The loop bench reads +1.74, +3.07 and +0.82 dB against the ideal 1 + z^-2 at tt, ss_cold and ff_hot. The resonator's own Q and centre error set floors of +1.61, +2.80 and +0.92 dB, and the coefficients add -0.11 to +0.27 dB. Q of 80 exactly on centre already gives +0.65 dB, and a 0.5% centre error with Q of 80 gives +1.07 dB.

## Run time, second round

- **A shared comparator clock chain cost run time.** One chain for the four comparators saves 48 transistors, but it raised the accepted points from 72 to 84 a period (128.6 s against 109.2 s for 40 periods, run side by side). A quantizer alone with a static input gave 810 points against 681, even with the shared chain sized as four old ones in parallel. The shared nets most likely couple the four latches as they regenerate, so each decision becomes a time-step event for all four. Each comparator keeps its own chain.
- **One-stage gates missed the skew at ss_cold.** Eight-transistor HZ and RZ gates gave 7 ps of skew at tt but 30 ps at ss_cold, because one line falls through NMOS and the other rises through PMOS, and their ratio moves with the corner. A cross-coupled pair made it worse (49 ps). The gates keep two stages, so that each line passes one NMOS-driven and one PMOS-driven edge, and their sizes were trimmed again.
- **Gates without their cross-coupled pairs at the old sizes** gave 21 to 36 ps of skew. With the NOR PMOS at 4.5 um, the NOR NMOS at 1.2 um and the gp NMOS at 2.6 um the skew is 2.6 to 7.1 ps.
- **Pass gates into the register pulled q off its rail.** With transmission gates the stored node shared its charge with the comparator's SR latch, and q moved 0.45 V off its rail at the falling edge, as the HZ window opened. The register is written through gate-only NMOS stacks with the data at the rail side, which leaves 56 mV.
- **A pull-down-only write skews the direct lines.** Writing through NMOS alone gave 86 to 108 ps of single-ended skew on the direct lines, because the rising side waits for the weak keeper. A 2.5 um latch PMOS and 4 um stacks bring it to 51 to 56 ps. The skew of each pair's crossing, where the unit's current changes sides, stays at 0.8 to 2.4 ps.
- **Modulator run over its budget (open).** The slimmer clocking cell and KLU cut a 560-period run at tt from 31.9 to 22.9 CPU-minutes (2.31 to 2.04 GB), measured side by side on a shared machine. Most of the memory came from the tuning search's AC plots. KLU is worth 15 to 23% of the transient, the clocking cell 14%.

## Merged design, third round

- **Latches metastable again after the register was slimmed.** The register lost its master nodes (ma, mab), and its outputs are ports of the clocking cell (dd, ddb), but the nodesets still named the old nodes. ngspice ignored them, Newton iteration failed at ss_cold, gmin stepping took over, and every latch node sat near 0.68 V, so the rail check stopped the resonator, noise and modulator decks. The nodesets name the register's s and sb and the parent's dd and ddb, and the operating point converges by Newton iteration at ss_cold.
- **Loop testbench lost its operating point.** The lean search destroys each sweep's plot, and with it the operating point that the loop bench read the ladder from. The loop bench takes a fresh operating point at the chosen code.
- **CMFB phase margin of 49.5 degrees at ff_hot** after the cascoded tail. A smaller CMFB pair (W = 3 um) gave 54.7 degrees but pushed its tail into triode (0.13 V), and the output common mode after power-up moved to +72 mV at ff_hot. Smaller or larger sense capacitors moved the margin by less than 2 degrees, a wider M13C cascode gave 64 degrees but broke the M13 to M3 ratio (+80 mV), and a smaller CMFB tail gave +310 mV. The pole at the source of the load cascodes limits the margin: M3C, M4C, M13C and M14C at L = 0.35 um with their W/L kept, and 4.5 um sense capacitors, give 59.2 degrees at ff_hot with the common mode within 10.5 mV at every corner.
- **KLU lost the nodesets.** With `.option klu` the modulator's operating point did not converge by Newton iteration even at tt, gmin stepping dropped the nodesets, and the register came up in another state than 0011. The first decision then differed from the tight-tolerance run. At ss_cold, `noopiter` sent the operating point straight to gmin stepping and left the SR latches at 0.78 V, between the rails, so the deck stopped. The modulator deck uses the default sparse solver without `noopiter`, whose Newton iteration converges at every corner. With the operating point found at once and the smaller tuning plots, a run takes 7.5 to 10 minutes of elapsed time and 461 MB in the CI run, against 22.9 CPU-minutes and 2.04 GB before.
- **Noise analysis falls back from Newton iteration (open).** In the noise testbench a plain operating point at the chosen code converges by Newton iteration at every corner, with every latch on its rail, but the operating point that `noise` computes for itself falls back to gmin stepping at tt and ff_hot and to ngspice's transient method at ss_cold, after BSIM4 reports about 640 drain and source conductances reset to 1e3 S. Only that analysis reports them. The noise figure rests on that fallback, which signoff notes, and the cause is not found yet.
- **Operating point of the extracted core's testbench.** In `benches/core_resonator.sp` the operating point of the extracted core fell back through gmin and source stepping to ngspice's transient method at every corner. The cause was eight floating nets in the drawn core, the shorted dummy columns at the ends of the four capacitor arrays and the four shorted dummy resistors, whose plates and heads were tied to nothing. Each dummy is now tied to the virtual ground of its half, and the testbench converges by Newton iteration at each corner.
- **`make sim` stopped on a fresh clone.** The script wrote its own log into the folder that it then gave `signoff sim` as `--out`, and signoff refuses a folder that holds files it did not write. The log now sits beside that folder (build/signoff/sim.log).
- **Decisions follow reltol from the second period (open).** With the sparse solver and Newton iteration in both runs, the project's settings (reltol=1e-3) and a reltol=1e-4 run of the same 40 periods at tt pick the same tuning code but differ from the second decision on (+1 against 0). The record in `benches/decisions_tight.txt` was made again on the present netlist, and `make decisions` reports the difference. The run-time target rests on this comparison, so no solver setting was changed on the strength of SNDR alone.

## Crossed-corner runs

The shortest testbench of each block (opamp, resonator, stability, comparator, clocking, dac, startup) was run once at seven crossed corners by `make crossed` (benches/crossed.toml): ss_hot (1.71 V, 85 C), ff_cold (1.89 V, -40 C), ff_hot_low (1.71 V, 85 C), ss_cold_rc_low and ff_hot_rc_high (passives against transistors), sf_cold and fs_cold (1.71 V). The comparator, DAC, start-up and clocking testbenches met every row at every crossed corner. These cases failed, and each is listed here rather than mended:

| Corner | Row | Figure | Cause |
|---|---|---|---|
| ss_cold_rc_low | centre | +9.78% at code 31 | RC at its low end puts code 31 at 43.9 MHz, beyond the bank's reach |
| ff_cold | centre | +3.84% at code 31 | as above, 41.5 MHz at code 31 |
| ff_hot_rc_high | centre | -3.78% at code 0 | RC at its high end puts code 0 at 38.5 MHz |
| ss_hot | tuning_step | 2.0016% | ss_hot needs code 0, where the bank's steps are largest |
| sf_cold | opamp_pm | 4.07 deg at code 0 | at code 0 the loop gain above the resonance stays below 1, so the only crossing is at the resonance; the resonator itself is damped there (Q of +40.8) and sf_cold tunes to code 16 |
| ss_hot, ff_hot_low, fs_cold, sf_cold, ss_cold_rc_low, ff_hot_rc_high | opamp_swing_gain | 70.0 to 86.2% | the output stage compresses most at 1.71 V and 85 C; the row is already open at the locked corners |

Code 0 resonates at 38.5 MHz at ff_hot_rc_high and at 71.4 MHz at ss_cold_rc_low, a ratio of 1.86 to 1, while one corner's bank spans 1.63 to 1.75 to 1 in frequency, and 31 steps of at most 2% can never span more than 1.02^31, about 1.85 to 1. The RC crossings are therefore out of reach of any bank that meets the tuning_step row. The locked corners stay as they are.

## Drawn core

- **First drawn core too spread out.** A first layout passed DRC and LVS but carried 6.4 pF of wiring (vip 245 fF, vop 529 fF, mp 347 fF), which took the extracted Q to 3 to 5, the op-amp's phase margin to 31 to 40 degrees and the centre 10% low at ss_cold. The core was drawn again in three op-amp rows under the resistor row, the fixed capacitors and the two bank halves, mirrored so that each output sits beside its own banks, with the resonator's nets on metal3 spines in a corridor on the axis and a static net between any two of them. It extracts 3.40 pF in all.
- **Plate contacts counted as capacitance.** Magic counts metal4 over a MIM plate as plate-to-plate capacitance, about 25 fF on each 17 um unit with a full top contact. The capacitor units have 0.4 um top contacts.
- **Wiring far over the estimates (open).** The drawn core carries 179 and 176 fF on vip and vin, 280 and 278 fF on vop and von, and 138 and 137 fF on mp and mn, against the 35, 30 and 28 fF that `core_wires` estimates. About half of the output load is the metal of the output devices (W = 560 um and 180 um). The bank's range moves down by about 10%, so the extracted core tunes ss_cold at code 1 (-0.42%) with a step of 2.1% there, and its Q is 8.9 to 12.8 against 44 on the schematic. In copies of the earlier extracted netlist at tt (Q 8.5), taking out every wiring capacitance on the six resonator nets gave Q of 12.5, taking out those of the op-amp's inner nets gave 9.2, and four more Cq units gave 16.9, so no single part brings back the schematic's 44. The loop of the modulator still runs the schematic core with the estimates.
- **Which wiring damps the resonator.** Because Q comes from a near balance of the R1 damping against the positive feedback of R2-C2 and Cq, a coupling either damps or sharpens the resonator, depending on which element it adds to. In copies of the extracted netlist at tt (Q 8.5), taking out one kind of coupling at a time gave the changes below. Capacitance from mp and mn to the supplies and couplings that add to C1 damp, while those that add to C2 or Cq sharpen. Loads on the outputs and the virtual grounds hardly matter.

| Coupling taken out | fF a side | Q at tt |
|---|---|---|
| mp, mn to vss and vdd | 45 | 10.6 |
| vip to von, vin to vop (adds to C1) | 8 to 11 | 9.2 |
| mp to von, mn to vop | 11 | 8.7 |
| vop, von to vss and vdd | 120 | 8.4 |
| vip, vin to vdd (switch wells) | 44 | 8.3 |
| vip to vop, vin to von (adds to Cq) | 8 | 8.2 |
| mp to vip, mn to vin (adds to C2) | 14 to 19 | 7.9 |
| mp, mn to the C2 banks' bottom plates | 65 | 7.8 |

  The layout was changed along these lines. The C2 bank now sits next to the corridor, so mp and mn need no strap across the C1 bank, and the fixed C2 capacitors come first from the corridor. The fixed C1 capacitors have 2 um top contacts at their top edge, because Magic counts the metal4 over a plate as 3.6 fF between the plates of a 17 um unit, on top of the kit's model (1.3 fF with the short contact). The channel router keeps vip off the track beside von, mp off the one beside von, and likewise on the other half. In the corridor, mp runs beside vip instead of between two static nets. Together these raised Q from 8.5, 7.6 and 10.4 to 9.8, 8.9 and 12.8 at tt, ss_cold and ff_hot. A blank track beside every resonator net, narrower channel tracks (0.2 um), 2 um more space between the fixed capacitors, short contacts on the fixed C2 capacitors too, Cq placed before C1, and t1 moved 0.6 um away from mp each lowered Q by 0.02 to 0.15, because they also took out couplings that add to C2 or Cq or moved the channel tracks.
- **Junction area of shorted dummies (tool).** Magic's extraction, as signoff runs it, gives a transistor whose drain and source are one net the whole diffusion area of that net. Each bank dummy on vop or von (body on vin or vip) then carries about 31 um2 of the output stage's drain junction, between an output and its virtual ground, across C1. In a copy of the extracted netlist with each such dummy set back to its own area, the core bench gave Q of 12 to 17 instead of 8 to 11 and ss_cold at code 2 (-0.60%). With that correction and no wiring capacitance, tt gave Q of 40.8, so the devices themselves extract correctly. The cause lies in the extraction of a flattened layout. The extractor merges the two sides of a shorted device into one terminal and adds the missing one with no area, and the netlister then gives that terminal the whole area of its node. The first such device met on a node takes it, and the others on the node get none. Which dummy gets it changes with the drawing, but every dummy on von, vop, mp and mn has its body on a virtual ground, so no order helps, and the flattening leaves no hierarchy to separate the two sides. No drawing of the dummies was found that avoids it. On the present layout, a copy of the extracted core at tt with the four dummies that carry a whole node's area (two on vop and von, two on mp and mn) set to their own area gave Q of 18.0 at -0.02%, and with two more Cq units a side 38.7 at -0.69%, while four more made the poles cross into the right half-plane (Q of -575). A dummy whose drain is left as a node of its own, so that its two sides are different nets, and five Cq units are therefore the next step, together with moving the loop onto the extracted core.

## Drawn core in the whole top level

- **No code reaches 40 MHz at the slow corner (open).** The testbench `chip` of `signoff/core.toml` (`benches/core_chip.sp`) runs the extracted core inside the whole top level, with the chip's own constant-gm bias fed from the host iref generator, the quantizer, the DACs in their balanced state, the clock held low and the top level's estimated wires, at -40, 27 and 85 C at each corner. Its row `chip_centre` holds within 0.8% at tt and ff_hot, but at slow transistors (1.71 V) code 0 reads -3.6% at -40 C, -5.7% at 27 C and -8.6% at 85 C, because the highest centre of the bank is 38.6, 37.7 and 36.5 MHz there. The core testbench of the same configuration, with 20 uA from two host generators and light loads, had hidden it.
- **Cause.** The resonator's R (res_high_po) and C (MIM) move together with the process corner, and the poly's temperature coefficient adds about 5% between -40 and 85 C. A run of one R1 unit and one fixed capacitor at the corners gave 1/(RC) from 0.78 (ss, 85 C) to 1.32 (ff, -40 C) of its typical value, a spread of 1.68:1, because R and C are both high at ss. The drawn core's bank spans 1.59 to 1.68 from code 31 to code 0. The op-amp's finite gain-bandwidth pulls the centre down, and most at slow transistors, hot. With the Miller capacitors at half their size and nothing else changed, code 0 at ss, 1.71 V, 85 C rose from -8.65% to -1.47% and code 31 at ff, 1.89 V, -40 C from -3.70% to +0.38%, so more gain-bandwidth narrows the spread that the bank must span. The first analysis held that the constant-gm cell makes the pull track the RC product and narrow nothing, and it judged the bank against the 2% of `tuning_step`. Both were wrong: the pull differs from corner to corner, and `tuning_step` is a row of the project's own, while the specification asks only for a code within 1% at every corner.
- **Attempts.** Three attempts ran the full code search on copies of the extracted netlist at tt, ss and ff, each at -40 and 85 C, and each has its record under `doc/attempts`. Smaller fixed C1 and C2 move the range up and widen it, but no size holds both ss at 85 C and ff at -40 C, and the step at code 0 passes 2%. The host's iref for the op-amp falls with temperature and takes ss at 85 C to -9.4%. A constant-gm cell deeper in strong inversion lifts the hot corners and lowers the cold ones, and only with the smaller fixed capacitors does it hold every corner, with steps up to 2.17% and the schematic core out of range at ff_hot. These three ran the centre alone. The fourth attempt ran each trial in the stability testbench too, and its candidate (17-cell Miller capacitors with Cq scaled, the bias of attempt 3, fixed capacitors at 0.92 of their area, a one-sixth CMFB sense divider, and schematic estimates taken from the extraction) met the centre at every corner and kept the op-amp's crossing above the resonance, but the modulator with the drawn core gave 38.5 dB at tt and 33.2 dB at ss_cold (38.7 and 35.7 dB as built), and the schematic with those estimates 39.6 dB at tt. It was not adopted. The row stays open in `signoff/pending` with the figure of the design as built.
- **Operating point at -40 C.** At -40 C the top level's operating point failed Newton iteration at tt and ff, and ngspice fell back to gmin stepping, which dropped the register's nodesets and left the latches between the rails. The nodes of the quantizer, the clocking and the output pins need a start of their own at the cold end. `make chip-state` writes them from the operating point at tt, 27 C, into `benches/chip_state.inc`, and the testbench converges by Newton iteration at every corner and temperature.

