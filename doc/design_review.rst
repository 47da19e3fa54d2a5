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
