Design review
=============

The plan was reviewed before any circuit was designed, by reviews that had only the specification and the plan. Each fault below was shown by a worked case. The table keeps the failing case, its severity, the fix taken into the design, and the run that covers it. Where that run belongs to a later stage of the project (the model, the drawn core, the planted faults), the entry says so, and the item stays in ``signoff/pending`` until it is built.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Rin at the virtual ground with GBW = 10 f0 damps the resonator to Q of about 8, and the NTF zeros sit on those poles, so in-band noise rises by 10 to 14 dB.
     - serious
     - MIM Q-enhancement capacitor Cq across each R2C2 branch, in fixed ratio to the MIM Miller capacitors, with the op-amp biased from the constant-gm cell on the same res_high_po as Rin, so that GBW tracks 1/(Rin Cq). DC gain of at least 60 dB.
     - ``resonator`` bench (q at codes 0, 16, 31 and the chosen code, with its sign) at every corner. The model's SNDR comes later.
   * - 2
     - With full scale at two levels, the -6 dBFS tone peaks at exactly one level, where the ideal loop is most tonal (45 to 52 dB).
     - serious
     - Full scale is 1.82 levels, so the test tone sits at 0.91 level. The first-cut blocks are sized 8% high (see the design failures), so the transistor testbench still puts the tone at 0.84 level.
     - ``tests/test_loop.py`` runs the ideal loop at 0.91 and 1.0 level over four start phases. The model's SNDR row comes later.
   * - 3
     - The HZ and RZ units carry about 3.8 times the peak input current, so their noise (37 to 58 nV/rtHz) breaks a 45 nV/rtHz total.
     - serious
     - Impedance level lowered to Rin = R = 4 kOhm, degenerated units and return sources, return sources counted in the noise.
     - ``noise`` bench at every corner.
   * - 4
     - GBW and the virtual-ground load do not scale with the code, so a centred 1.6:1 bank leaves ss_cold 5% low and ff_hot 6% high.
     - serious
     - Bank span of 1.8 to 1.85:1 with off-capacitance counted, typical corner near code 12, and the frequency step printed at the chosen code.
     - ``resonator`` bench (centre_error_pct, step_pct) at every corner. The extracted core comes later.
   * - 5
     - An NMOS bank switch with its source at 0.9 V has almost no overdrive at ss_cold, and its resistance in series with the MSB capacitor lowers Q to about 30.
     - serious
     - nfet_01v8_lvt switches sized for Q of at least 80 at ss_cold.
     - ``resonator`` bench q at ss_cold.
   * - 6
     - At R = 1.5 Rin the op-amp outputs swing to within 0.17 V of the rail at 1.71 V.
     - serious
     - R = Rin, which gives about 0.47 V per side. The op-amp must stay linear to 0.5 V per side at ss_cold.
     - ``modulator`` bench at ss_cold. The model's swing print comes later.
   * - 7
     - A start-up figure of "2% of final current" passes a bias stuck at leakage, and a figure timed from the ramp's end passes by its sign.
     - serious
     - start_us is timed from the supply reaching its corner value for each of two ramps, judged against a forced-start operating point on every bias output, floored at 0, and set to the whole run if any output is outside the band at the end.
     - ``startup`` bench at tramp = 10 ns, 1 us and 100 us at every corner. The planted start-up fault comes later.
   * - 8
     - pfet_01v8 needs 1.32 V of V_SG at ss, -40 C, so a PMOS diode over an NMOS diode needs 2.13 V against 1.71 V.
     - serious
     - PMOS diodes in any stack are lvt, and the op-amp input pair is nfet_01v8_lvt at 0.9 V.
     - Every bench at ss_cold.
   * - 9
     - An HZ window opened on the same falling edge that clocks d carries the old code for the register's delay, which adds a z^-3 term.
     - moderate
     - HZ is driven from the SR-latch outputs, and RZ closes on the undelayed falling edge before d changes.
     - ``clocking`` bench (RZ margin), ``modulator`` bench at every corner.
   * - 10
     - With the clock held, the operating point can leave the latches anywhere, and the static DAC code then moves the resonator output, so the chosen code follows the operating point.
     - moderate
     - The register is set to 0011 by nodeset, every latch node is checked within 10% of a rail before the sweep, and the deck stops otherwise.
     - Every deck that searches a code (``benches/trim.inc``).
   * - 11
     - "Full DAC current through Rin" is ambiguous with three DACs. Against the RZ DAC alone, the test tone would overload the quantizer.
     - moderate
     - One level is the in-band fundamental of the HZ and RZ feedback, and full scale is 1.82 levels. ``chaband.coefficients.size_units`` derives the unit currents from it.
     - ``tests/test_coefficients.py``, ``modulator`` bench.
   * - 12
     - Planted faults rerun their rows at every corner, and a circuit fault on the modulator row adds 45 CPU-minutes.
     - moderate
     - Circuit faults are aimed at one-minute rows (start-up, model).
     - The faults come later. The modulator run time is recorded in the README.

Second review
-------------

A second review of the plan found four more cases by reading alone. Each was then checked by the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 28

   * - #
     - Case
     - Result and fix
     - Covered by
   * - 1
     - At power-up both op-amp outputs can start low with the NMOS pair off, and no testbench ramped the supply of the core.
     - The case holds for a CMFB that acts only through the input pair. The CMFB acts on the first-stage loads, and two sinks pull the first-stage outputs low when the pair is off, so the outputs always come up. A supply ramp of the whole chip from 0 V with no nodeset settles the output common mode within 13 mV of vcm at tt.
     - ``powerup`` bench, row ``core_powerup`` (within 50 mV) at every corner; ``opamp`` bench.
   * - 2
     - A uniform 5-bit bank has its largest step, about 2.1%, at the low codes that ss_cold uses, so a part between corners can sit 1.05% off.
     - The case holds. The MSB also switches slices of 0.36 of each lower bit, which keeps every step under 2% with a span of about 1.8 to 1. Half the largest step is the worst centre error that tuning can leave.
     - ``resonator`` bench prints ``step_max_pct``, row ``tuning_step`` (at most 2%) at every corner.
   * - 3
     - A resonator with right-half-plane poles shows the same peak and width, so centre, width-based Q and phase margin all pass.
     - The case holds and was met on the whole chip: the real virtual-ground capacitance turned the damping negative (see the design failures). Q is taken with its sign from the phase slope at the peak.
     - ``resonator`` bench, rows ``damping_code0``, ``damping_code16``, ``damping_code31`` and ``damping_chosen`` (Q above 0) at every corner.
   * - 4
     - Nothing aligns the fs/4 mixer and the decimation phase of the output logic between the elements of an array.
     - Not built yet. The output logic must take a sync input, sampled by clk with stated setup and hold, that sets the mixer and decimator phases, and its testbench must run two instances with resets one cycle apart and a common sync.
     - Open item ``logic_sync`` in ``signoff/pending``.

Review of the first transistor cut
----------------------------------

The first whole-chip cut was reviewed by reading its netlists, testbenches and records and by short runs of its own testbenches, and the plan's answer was reviewed once more with small numerical models of the loop. Findings 13 to 22 were shown on that cut, and 23 to 26 on the plan's answer.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 13
     - The DAC coefficients were solved for an ideal resonator. At tt the real one peaks at -68.5 deg instead of -45 deg, with poles at 150 MHz (summer), 469 MHz and 1.1 GHz, so the NTF reaches 6.2 at DC and the codes wander.
     - serious
     - ``chaband.fit`` fits the resonator and summer responses from DC to 320 MHz with common poles, ``chaband.edges`` reads the pulse edges of the three DACs from a short transient, and ``chaband.solve`` picks one coefficient set by the worst corner. The DAC cells and the threshold ladder are sized from it.
     - ``loop`` bench at every corner (rows ``loop_ntf_dc``, ``loop_pole_radius``, ``loop_hz_share``, ``loop_direct_share``), ``tests/test_fit.py``, ``tests/test_solve.py``, the SNDR rows.
   * - 14
     - The loop swung each op-amp output by about 0.55 V, where the incremental gain had fallen to 66% at ss_cold.
     - serious
     - The re-solved loop swings less, and the modulator testbench prints the peak swing. The op-amp's incremental gain at 0.45 V a side is 84 to 86% of its small-signal value, so the 90% target is not met yet.
     - ``modulator`` bench (``peak_swing_v``), ``opamp`` bench. Open, see the design failures.
   * - 15
     - The common-mode loop was positive through the pair's tail, its return ratio was read through a division by 1 + r, and no operating point converged by Newton iteration.
     - serious
     - Cascoded tail and a CM-only first-stage load, both loops measured by double injection with every crossing printed, mid-range nodesets on every latch and op-amp node, and no bench switches.
     - ``stability`` bench at every corner (rows ``cmfb_unconditional``, ``cmfb_gain_margin``), the rail check of the tuning search in every deck that searches a code.
   * - 16
     - ss_cold used the bank's last code, so layout capacitance would push its centre out of range.
     - serious
     - Fixed capacitors resized, ss_cold at code 3 with the estimated wire loads in place. ff_hot then sits at code 30, not 28, because both ends cannot be had with 2% steps (see the design failures). The centres of codes 0 and 31 are printed.
     - ``resonator`` bench at every corner; row ``centre`` of ``signoff/core.toml`` on the extracted core. The modulator's loop still runs the schematic core (open item ``layout``).
   * - 17
     - A peak on the sweep's first bin gave a false 3.6% step.
     - moderate
     - The search sweeps 16 to 80 MHz, and a peak on the sweep's edge stops the deck.
     - ``resonator`` bench at ss_cold, row ``tuning_step``.
   * - 18
     - 44.8 nV/rtHz of noise at ff_hot on the schematic left no margin for the drawn core.
     - moderate
     - Fewer and smaller DAC cells after the re-solve, with at least 2 nV/rtHz of margin as the target on the schematic.
     - ``noise`` bench at every corner.
   * - 19
     - The start-up testbench loaded the bias outputs with stand-ins.
     - moderate
     - The testbench loads every bias output with its real next stage and integrates with Gear.
     - ``startup`` bench at every corner; planted fault ``startup_gate``.
   * - 20
     - Each modulator run took 25 to 31 minutes and 2.2 GB, over the CI budget on two cores.
     - serious
     - A lean tuning search, a register of one latch, gates without cross-coupled pairs, and an operating point that converges by Newton iteration, which let the modulator deck drop KLU and noopiter: 7.5 to 10 minutes and 461 MB a run in the CI run. The decisions of a 40-period run still differ from a reltol=1e-4 run from the second period (see the design failures), and the 8-minute goal is not met.
     - ``make decisions``; run time and memory in the README.
   * - 21
     - The README's commands did not set up a fresh machine.
     - moderate
     - ``make`` checks the tools with plain messages, ``make check`` installs the Python packages, and ``make sim`` runs tt alone with progress each minute.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - 22
     - The stability figure read only the highest of three unity crossings.
     - minor
     - Every crossing is printed, and the damping rows judge the resonance crossing.
     - ``stability`` bench; ``damping_code0`` to ``damping_chosen``.
   * - 23
     - A 4 f0 summer pole leaves the HZ and direct DACs no share of the loop.
     - serious
     - Summer pole at 8 f0 or above (3.3 kOhm summer, fewer direct cells), op-amp non-dominant poles moved out, excess phase at 40 MHz held to 13 deg.
     - Rows ``summer_pole``, ``resonator_excess_phase``, ``loop_hz_share``, ``loop_direct_share`` at every corner.
   * - 24
     - The CI budget did not add up on two cores.
     - serious
     - Modulator run time is the open item (20). The other benches are budgeted in the README, and faults are aimed at one-minute rows.
     - README run-time table; CI log.
   * - 25
     - NTF at DC and pole radius do not bound the in-band NTF power.
     - moderate
     - The loop bench prints the in-band NTF power against 1 + z^-2, and separately the part that the coefficients add over the floor of the resonator's own Q and centre.
     - Rows ``loop_inband_ntf`` (open, set by the resonator's Q) and ``loop_ntf_excess``.
   * - 26
     - A linear 5-bit bank cannot hold 2% steps over the span.
     - moderate
     - The bank stays segmented, with unit-size MSB cells and 0.99-unit bit-3 cells.
     - Row ``tuning_step`` at every corner.
   * - 27
     - In the chip, the drawn core finds no code at slow transistors, because R and C spread 1.68:1 and the op-amp's pull grows there.
     - serious
     - Open. A gain-bandwidth and fixed-capacitor repair met the centre but cost SNDR.
     - Row ``chip_centre``, -40 to 85 C; ``make drawn``.
