Design review
=============

The plan was reviewed against the specification alone, in reads that worked concrete cases
through it (headroom, range, start-up at the worst corner, the logic's sequences, the CPU time of
the longest run). This table keeps each fault found, its fix, and the test or run that covers it
in this project. Severity B blocks a binding row, M costs margin.

First review of the architecture
--------------------------------

=== ============================================== ==== ============================================== ==============================================
#   Failing case                                   Sev. Fix                                            Covered by
=== ============================================== ==== ============================================== ==============================================
R1  A class-C rest bias gives a loop gain near     B    Class AB at rest: M1 rests near 6.7 uA/um in   startup and startup_mismatch rows (slow_cold),
    0.03, so the oscillator cannot start.                the high range, set by a replica of two M1     smallsignal.growth_tau_ns (startup_growth row),
                                                         fingers.                                       doc/operating_point.rst
R2  A clamp on gb discharges the bias filter, so   B    gb is never clamped. A switch pair             system_typical and system_corners rows; the
    no carrier appears within 100 ns of en.              across Lg holds the tank while en is low, and  startup deck starts from the held operating
                                                         the filter settles during the count.           point; tank_hold row; fault hold_switch_inverted
R3  The gate-drain peak is the drain crest against B    Peaks are magnitudes in both polarities.       vgs_peak and vgd_peak rows;
    the gate trough, missed if only vg - vd is                                                          tests/test_measure.py test_peak_*
    taken at the gate crest.
R4  Off-state bank and range switch nodes swing    M    Each off node is biased to vdd through about   stress_vgs, stress_vgd, stress_vds, stress_vgb rows
    below vss and forward-bias their junctions.          200 kohm of rhigh.
R5  Co and gate bias alone cannot set the low      B    A tail current source under Ls, fed by a       pout_low and efficiency_low rows
    range to -10 dBm.                                    mirror from vref and RF-bypassed, shorted in
                                                         the high range.
R6  The low-range level over corners leaves the    B    Typical level -9.5 dBm, tail current from a    pout_low at slow_cold and fast_hot (corner
    -8 dBm limit at fast_hot.                            mirror independent of the swing.               runs listed in signoff/pending)
R7  M1 of 100 to 160 um cannot carry the high-     B    M1 is 500 um (200 fingers of 2.5 um), drain    pout_high and system rows; doc/operating_point.rst
    range current peak.                                  load near 26 ohm.
R8  The coarse step ignored the switches' off      M    Coarse step sized as on minus off capacitance  band_low, band_high and band_overlap rows
    capacitance.                                         (about 70 fF), fine span resized to 1.5
                                                         coarse steps.
R9  Settling at a 4 ps step and 40 transients a    M    The first transient was timed (22 CPU-s for    CI time in README.md; doc/operating_point.rst
    corner make CI far too long.                         100 ns), the settle runs without a step
                                                         limit, three workers per command bench.
R10 The model misses M1's Miller and source terms. B    The model solves the loop of the gate, source  model_frequency row (2.10 MHz at typical, 3.75 MHz
                                                         and drain networks with M1's charge partials   at fast_hot, 5.75 MHz at slow_cold at low 3/0,
                                                         from a driven run with T1 and T2 attached.     listed in signoff/pending)
=== ============================================== ==== ============================================== ==============================================

Second review of the plan
-------------------------

Both cases held when simulated. S1 was fixed at its cause. S2 was only fixed in part at the
time: k2 = 0.5 deepened the notch, but the notch row still missed -30 dB at all three corners and
HD2 missed -40 dBc at fast_hot, until the corner work below (V3) closed both. The notch figures of
S2 are the transfer run of benches/smallsignal.py at typical, repeated in a scratch copy with k2
and Cz changed and the rest of T2 as built.

=== ============================================== ==== ============================================== ==============================================
#   Failing case                                   Sev. Fix                                            Covered by
=== ============================================== ==== ============================================== ==============================================
S1  A 1.3 mA low-range tail cannot give 1.5 times  B    Tail near 2.5 mA at typical, k1 raised to 0.6, startup_growth row (smallsignal.growth_tau_ns
    the critical gm. With the 1.7 mA first cut the       M1 500 um, and Co switched out of the low      at most 20 ns at every corner); critical gm in
    gate admittance stayed positive at the lower         range so that the level stays near -10 dBm.    doc/operating_point.rst
    coarse codes, and no carrier started.
S2  With k2 = 0.75 the Cz notch is too shallow for B    k2 = 0.5, Cz 0.64 pF, drain tank slightly      hd2_notch row (smallsignal.notch_db at most
    HD2 of -40 dBc. Over the band, the best notch        inductive across the band.                     -30 dB at every corner); hd2 row
    with k2 = 0.75 was -24 dB (Cz 1.8 pF), against
    -31 dB with k2 = 0.5.
=== ============================================== ==== ============================================== ==============================================

Review of the first circuit
---------------------------

The first circuit was read as a review reads it: its netlists, bench decks and waveforms, the
measurement code, the model and the sign-off configuration, with a few single-bench reruns. The
faults it found are below, each with what the project changed and the row or recorded run that
now covers it. The figures beside each row are in README.md and doc/datasheet.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 35 5 35 20

   * - #
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - V1
     - vdd and gb were no RF grounds. The vdd pin swung 163 mVpp and gb 221 mVpp at the carrier,
       5 to 7 mA of carrier flowed in the bench's 1 nH vdd wire, and HD2 at fast_hot moved by 5 dB
       with 100 pF more at vdd.
     - B
     - The drain tank capacitance CD returns across Ld, 113 pF of decoupling sits at Ld's cold
       end, and gb is an RF ground of 99 pF with its filter resistor cut to about 13 kohm. The
       drain loads were set again with vdd grounded, and again for the drawn straps (T2 Ld
       0.53 nH, Lo 0.9 nH, k2 0.56; Co 1.06 pF fixed and 2.7 pF in the high range).
     - vdd_wire row (carrier in the bond wire at most 1 mA, every corner); ``make bondwire``
       (doc/bondwire.rst)
   * - V2
     - The hold PMOS saw 1.47 V from its gate to the gate node at fast_hot, and the stress figure
       took node magnitudes, so it did not show.
     - B
     - The hold PMOS takes its gate from a divider at 0.8 of vddl, the hold NMOS is 120 um with a
       stronger inverter, and enb carries 2 pF. Every device's terminal pairs are measured in both
       polarities. On the drawn core vddl itself sits at the 1.32 V bound at fast_hot, so every
       control pin now reaches its gates through a divider about 25 mV under the pin, the enable
       inverters swing between a floor and a ceiling inside the rails, and bias_en runs between
       static tracks (doc/design_notes.rst, Bank switch gates under vddl).
     - stress_vgs, stress_vgd, stress_vds and stress_vgb rows (every corner); tank_hold
   * - V3
     - The Cz zero sat 5% above 2f0 at typical and 11% above at fast_hot, so HD2 was -39.8 dBc at
       fast_hot, and the notch was judged at one code inside the active loop.
     - B
     - Cz is 0.66 pF on the drawn core, centred so that the held notch at both band edges is
       equal at slow_cold and fast_hot. A switched part was not built, because with Q = 10
       windings it gains about 1 dB (doc/design_notes.rst).
     - hd2 row; hd2_notch row; hd2_notch_edges row (T2 with Cz at the band-edge codes, loop held)
   * - V4
     - The low-range tail current moved -21% and +26% over the corners, so the efficiency was
       6.92% at slow_cold.
     - B
     - A PMOS-input amplifier holds MM's drain at the replica's source and forces the current
       112 (vref - rs) / RM, so that the rppd's spread is nearly all that is left (-8% and +9%).
     - pout_low, efficiency_low; tail_stability, tail_start and tail_mismatch rows
   * - V5
     - Start-up rested on the kick of the en edge. From the tank's noise the worst mismatch sample
       needed 90 to 104 ns.
     - M
     - The replica is four M1 fingers and holds M1 at 7.2 uA/um. A row takes t90 from the noise
       level in every mismatch sample.
     - startup_noise row (8 samples at slow_cold); startup_growth
   * - V6
     - The pushing bench measured while the bias still drifted (+30 and +54 kHz with no step).
     - M
     - Each step is measured against a run without a step at equal times, after the bond wire's
       ring.
     - pushing and supply_spur rows; ``make ripple`` (doc/ripple.rst)
   * - V7
     - The system bench ran one fixed code, which was outside the band at typical and slow_cold.
     - B
     - The system bench finds its corner's 2.44 GHz code before the sequencer run.
     - system_band row (every corner)
   * - V8
     - The flow set no minimum port delay and hid a missing slack line.
     - M
     - Minimum port delays of 0 from the mean clock arrival, the SDC sourced again after the
       tree so that hold is repaired on the port paths, slack printed at each Liberty corner, and
       a parser that fails on a missing or garbled line.
     - flow_hold_slack row; tests/test_flow.py
   * - V9
     - Magic extracts no inductance, and the replica was two fingers in another leaf.
     - M
     - The replica is four fingers, drawn at the ends of M1's row. The core is drawn with every
       tank capacitor at its transformer pin, ip/intank.spice carries each strap's estimated
       inductance with its drawn length, and every row of signoff/intank.toml is simulated on the
       folded extraction.
     - every row of signoff/intank.toml; signoff/intank_core.toml (DRC, LVS, core_tail, the
       layout fault); doc/layout.rst
   * - V10
     - The model was not compared with transistors on power or the spur, and has no supply or
       temperature axis.
     - M
     - Block runs at the typical process at 0.45 and 0.55 V and at -20 and 85 C, held against
       transistors at three codes a range. The tuning bench prints the model's power less the
       transistors' for each range at every corner. A 1.2 us transistor run with the ripple,
       read against a run without it, stands beside the model's spur.
     - ``make model-sweep`` (doc/model_sweep.rst), model_pout figures of the tuning bench
       (doc/model.rst), ``make ripple`` (doc/ripple.rst)
   * - V11
     - At slow_cold, start-up at high fine codes had not settled 148 ns after en; their switches
       had a quarter of the coarse width per fF.
     - B
     - Fine switches at the coarse width per fF.
     - startup_fine, startup_fine_mismatch; startup_growth at fine 0 and 31
   * - V12
     - At ff, 0.45 V, 85 C the pushing is 70.7 MHz/V and the spur -34.4 dBc.
     - B
     - None yet: more Co and a narrower tail switch failed (three attempts).
     - pushing_hot_low, supply_spur_hot_low (pending)
   * - V13
     - The low range misses at the band's edges, because its drain network moves with the cap corner.
     - B
     - None yet: three attempts on Co and the tail failed.
     - the low range's edge rows (pending); crossings
   * - V14
     - With wider fine switches the low range's upper edge exceeds -8 dBm at typical and fast_hot.
     - B
     - The search reaches fast_hot's edge. Three tail attempts failed.
     - pout_low_upper_edge (pending)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 5 35 20

   * - #
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - P1
     - Grounding gb moves every code about 10% low.
     - B
     - After gb was grounded the band was re-centred: the fixed gate capacitance first, then the
       bank steps (coarse unit 6.25 um, fine unit 1.43 um, 2.2 um on the drawn core), then the
       model's tank, which reads the netlist.
     - band_low, band_high, band_overlap, model_frequency; bank_overlap_mismatch
   * - P2
     - Grounding vdd raises the drain load, so the high range falls to -2 to -3.5 dBm at slow_cold.
     - B
     - T2 was retuned with vdd grounded and CD set to 4.6 pF. On the drawn core the low range's
       drain looked capacitive at slow_cold, so the fixed Co was cut to 1.06 pF (doc/design_notes.rst,
       Low range starved at slow_cold).
     - pout_high, pout_low, hd2 at every corner; doc/bondwire.rst
   * - P3
     - Twice critical gm lets the held tank run, and the noise-start formula mixed nodes.
     - B
     - Rest gm near 1.5 times critical at slow_cold (tau 5.1 ns at the band's lower edge), the held
       tank at 2.7 mS or more, t90 taken at the gate.
     - startup_noise, tank_hold, startup_growth
   * - P4
     - A +/-10% tail reference cannot be a constant-gm core or a plain Vgs over R.
     - B
     - An amplifier forces the current through an rppd (V4).
     - tail_stability, tail_start, tail_mismatch, pout_low, efficiency_low
   * - P5
     - 20 mVpp at vdd and gb needs over 200 pF, and the straps' inductance is comparable to the
       decoupling's impedance.
     - M
     - The drain tank returns across Ld, so that only M1's own current passes the decoupling, and
       the drawn decoupling stands at the vdd and gb pins with straps of 0.02 and 0.36 nH.
     - vdd_wire row; ``make bondwire``

Review of the model, the tests and the logic's ports
----------------------------------------------------

The same review read the model against its claims, planted two slips in copies of the measurement
code, and read the flow's constraints. V8 and V10 above cover the port timing and the model's
coverage. The rest:

.. list-table::
   :header-rows: 1
   :widths: 5 35 5 35 20

   * - #
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - T1
     - supply_gains taking only the up slopes passed all 79 tests, because its case file came from
       an older design where the up slope was the larger one.
     - M
     - The present down-dominant pushing record, with unequal values in both orders, is a case
       file, and the slip is a patch that a test plants in a copy of intank/model.py.
     - tests/test_faults.py with tests/faults/supply_gains_up_only.patch; tests/test_model.py
   * - T2
     - settle_time taking 90% of the peak instead of the final amplitude passed all tests.
     - M
     - An overshooting envelope is a test case, and the slip is planted in a copy of
       intank/measure.py.
     - tests/test_faults.py with tests/faults/settle_from_peak.patch; tests/test_measure.py
   * - T3
     - The benches' picks (the carrier's figures from vectors, the worse range of the start-up and
       system posts, the tuning bench's lowest and highest, the resonance) had no test.
     - M
     - The picks were factored out of the benches unchanged and tested on synthetic records, with
       a second carrier frequency.
     - tests/test_benches.py
   * - N1
     - The phase-noise estimate did not say what it leaves out and had no FM term from gb.
     - M
     - The noise bench adds gb's noise through the carrier's measured sensitivity to gb, and the
       record and the datasheet list what the estimate leaves out (1/f upconversion, M1's
       cyclostationary noise, the gate bias's noise under the swing).
     - phase_noise row (stretch, labelled as an estimate); doc/datasheet.rst
