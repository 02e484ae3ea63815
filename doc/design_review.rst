Design review
=============

The plan was reviewed before design work by reading it against the
specification and working concrete cases through it. The table keeps each
fault found, with its failing case, its severity, the fix that the plan took,
and the test or run that covers it in this project. A fault whose part is not
built yet points to its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both DAC2 replicas switched at Ts/2 give an NRZ difference pulse, so
       the loop can only be matched with KH = 0 and the NTF peaks at 5.
     - blocks the design
     - DAC2b takes -sel[n-1] on the rising edge, DAC2a +sel[n] on the falling
       edge. K1 = 0.229, K2 = 0.781, KH = 0.724.
     - ``tests/test_loop.py`` (sampled loop equals the target, and the
       half-period variant cannot match); ``dac`` bench prints the DAC2 pulse
       areas; ``xq_peak_v`` printed by the whole-circuit benches.
   * - 2
     - Sink-only DAC cells draw 15 uA a side through R_in and pull both virtual
       grounds 0.3 V below the input common mode.
     - blocks the design
     - Push-pull DAC1 and DAC2 elements.
     - ``vg_cm_error_mv`` of the dc and sine benches, within 50 mV
       (project row ``virtual_ground_cm``); ``dac`` bench prints ``i1_cm_ua``.
   * - 3
     - Mid-rail switches and comparator pairs at 0.54 V have 40 to 70 mV of
       overdrive at slow with L = 0.13 um.
     - blocks the design at slow
     - Long channels or transmission gates with 0.15 V of overdrive;
       S&H track switch at most 1.5 kOhm.
     - ``sampler`` bench ``switch_kohm`` (project row ``track_switch``) and
       ``quantizer`` bench ``decision_ns`` (project row ``decision_time``) at
       every corner.
   * - 4
     - The CPU time did not add up: about 480 CPU-minutes for CI.
     - blocks CI
     - 6 CPU-minutes a whole-circuit transient, 150 for CI, faults on short
       benches.
     - CPU times recorded in the README from the runs named there.
   * - 5
     - Bank B started to track at the decision edge and kicked X_Q by up to
       0.23 V while the comparators decide.
     - costs SNDR, risks instability
     - The idle bank tracks from the falling edge to the next rising edge.
     - ``clocking`` bench (project rows ``track_after_fall`` and
       ``bank_overlap``) and ``sampler`` bench (``kick_mv``, printed).
   * - 6
     - A DWA pointer stepped by the signed code stalls at code 0 (52.6 dB
       with 1 % mismatch).
     - costs SNDR
     - The pointer steps by the number of ones, modulo 4.
     - ``logic`` bench with the known trace ``tests/cases/dwa_trace.txt``, and
       the planted fault ``tests/faults/dwa_signed_step.patch``. The model
       copies the rotation and checks it against the same trace, and
       ``tests/test_modulator.py`` shows the element error first-order
       shaped. The SNDR row with the bench's mismatch: pending (``sndr``).
   * - 7
     - The DC budget left out the reference amplifier's offset and the
       window residue: 14 to 16 mV against 12 mV.
     - costs the DC row
     - First op-amp 2 mV, reference amplifier 1 mV, residue 4.5 mV.
     - ``dc_offsets`` row with mismatch samples, and the project row
       ``dc_offsets_positive`` at +0.3 V, both at every corner. The first
       op-amp's offset (row ``first_opamp_offset``) and the reference
       amplifier's (rows ``reference_offset`` and
       ``reference_offset_mismatch``) are printed with mismatch.
   * - 8
     - A 15 uA diode mirror slews the 15 pF DAC gate line for 0.55 us, so
       the DAC is not settled at data-valid.
     - costs wake-up
     - Reference amplifier with tens of uA for the gate line, every line
       settled to 0.1 % before the integrators leave reset.
     - ``reference`` bench ``settle_ns`` (row ``bias_settling``, 250 ns); the
       dc benches start with every line discharged.
   * - 9
     - VQH/VQL from a 15 uA ladder with 20 pF settle with 235 to 320 ns.
     - costs wake-up and agreement
     - Ladder of 80 uA or more, time constant at most 50 ns.
     - ``quantizer`` bench ``span_error_pct`` at reset release (project row
       ``ladder_settled``).
   * - 10
     - C_S in series with C_g moves the enhancement pole from 0.05 to 0.22.
     - costs margin
     - C_g = C_F = 0.25 pF, R_g = 41.7 kOhm, pole 0.14.
     - ``tests/test_loop.py`` (pole and noise drop with the G1 path). The
       enhancement row at every corner: pending (``enhancement``).
   * - 11
     - No noise line for DAC1 or the reference: 76 nV/rtHz at 100 C.
     - costs margin
     - DAC1 35 nV/rtHz (Vov 0.3 V or degenerated), reference 25.
     - The model adds an input-referred density (``thermal_noise_v_rthz``,
       tested in ``tests/test_modulator.py``). The ``.noise`` estimate that
       feeds it: pending (``sndr``).
   * - 12
     - 2 ns of a 31.25 ns period is alpha = 0.064, not 0.06.
     - minor
     - alpha = 0.064 at most.
     - ``quantizer`` bench ``decision_ns`` at every corner (row
       ``decision_time``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - DAC2b switching half a cycle late (1.5 to 2.5 Ts for a code at 0)
       would leave a term at 2Ts and raise the NTF peak to 3.2.
     - as stated, blocks the design
     - Already handled: DAC2b takes the code on the rising edge one period
       after the decision, so the pair gives KH/2 at Ts and nothing later.
     - ``tests/test_loop.py``; ``dac`` bench pulse timing.
   * - 2
     - A dead G1 path moves the RMS of X_Q at ±0.3 V by only 8 %, so the
       agreement row cannot see it.
     - the defining technique could ship broken
     - The whole-circuit benches print the RMS of X_Q about its mean
       (``xq_ac_rms_v``), which the time-stepped loop puts at 0.125 V with the
       G1 path and 0.074 V without it.
     - Still open (``g1/agreement`` in ``signoff/pending``), since it needs
       the model. The ``g1_path`` bench now holds the path's gain and pole at
       every corner.
   * - 3
     - Mismatch is run only at -0.3 V, where offset and gain errors can
       cancel. A sample that passes there can miss at +0.3 V.
     - costs the DC row
     - Project row ``dc_offsets_positive``: the same mismatch samples at
       +0.3 V with the 2 % limit.
     - ``dc_offsets_positive``.
   * - 4
     - A 17 uA ladder with 20 pF rails is only at 65 % of its span when reset
       is released.
     - costs stability at wake-up
     - Ladder of 80 uA or more, span within 1 % at 250 ns after bias_en.
     - The ladder now carries about 480 uA, its span set by vref across
       three of its units. ``quantizer`` bench ``span_error_pct`` (project
       row ``ladder_settled``) at reset release, settled and under DAC3.
   * - 5
     - The DWA pointer reads the thermometer code on the edge that changes
       it, so a fast comparator makes it step by the new code.
     - costs SNDR
     - Fixed: the logic takes the code on the falling edge, once the
       comparators have settled, and the selects and the pointer change there.
     - ``logic`` bench (codes change 2 ns after the rising edge).

Review of the first landing
---------------------------

The first landing converted at typical. Reading its CI run and whole-circuit
transients at slow and fast, with the quantizer, select, ladder and bias nodes
saved, showed the faults below. Each has a note under ``doc/notes``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - dc_negative at fast: one DAC select stayed on for 34 cycles while the
       code was -2, so the loop wound up (10.9 %). d_cosim drops an output
       change when two thermometer bits reach it within one analog step.
     - costs the DC row
     - The logic registers the selects, the code and the DWA pointer on the
       falling edge, so a select changes once a period and never glitches.
     - ``selects`` bench (row ``select_path``), the planted fault
       ``combinational_selects.patch``, and ``select_errors`` of every
       whole-circuit bench (rows ``selects_negative``, ``selects_positive``).
   * - 2
     - The comparators' two input pairs saturated at ±0.14 V, so in the loop
       the thresholds sat at ±0.08 and ±0.22 V, and at slow the +0.3 V
       comparator fired at 0.63 V.
     - costs SNDR and the DC row at slow
     - Each comparator works on X_Q minus its threshold through two rppd
       arms, so its single pair balances at the threshold.
     - ``quantizer`` bench with X_Q through the last op-amp's output
       impedance and the sampler's loads (rows ``threshold_error``,
       ``hysteresis``, ``decision_time``), ``code_errors`` of the
       whole-circuit benches (rows ``codes_negative``, ``codes_positive``),
       and the offset with mismatch (row ``comparator_offset``, 9.6 mV sigma in the
       clean-clone run of d9758f4).
   * - 3
     - The ladder span was 8.7 % low at slow, and DAC3's inverters passed 5
       to 12 uA from vqh to vql, so the span followed the code.
     - costs the thresholds
     - The span is vref/2 across three ladder units, a ratio of resistors.
       DAC3 takes each level straight from a ladder tap through a pair of
       switches, so it draws no current from one tap to another.
     - ``quantizer`` bench (row ``ladder_settled``, at 437.5 ns, settled and
       under every code, open at fast while the code swings), ``sampler``
       bench (row ``dac3_rail``).
   * - 4
     - At slow the last integrator left reset latched, X_Q jumped to
       1.05 V, and the bias lines had 30 ns in hand at reset release.
     - costs the DC row at slow
     - Reset is released at cycle 16 and data_valid rises at cycle 26
       (803 ns). The op-amps' fixed loads follow the tail and keep sinks pull
       the output stage on, so an op-amp in reset cannot latch. Every bias
       line settles within 250 ns.
     - ``integrator_wake`` with the bias from its own cells (rows
       ``wake_settle``, ``wake_first_cm``, ``wake_last_cm``,
       ``wake_integrates``), ``reference`` bench (row ``bias_settling``),
       rows ``release_peak_negative`` and ``release_peak_positive``.
   * - 5
     - vcm sat at 0.52 V at slow and dipped to 0.455 V while waking; the
       op-amps' output common mode was 39 mV low at slow and 62 mV high at
       fast.
     - costs the thresholds and headroom
     - The op-amps' fixed load mirrors the tail through copies of the input
       devices, and the CMFB's reference side drains into a copy of its
       diode. The vcm divider is switched at both ends.
     - ``loop_first`` and ``loop_last`` (``cm_error_mv``), rows
       ``first_output_cm``, ``last_output_cm``, ``vcm_accuracy`` and
       ``vcm_settled``. A buffered vcm holds the dip while waking (row
       ``vcm_wake``).
   * - 6
     - The reference amplifier's offset was -3.9 mV at slow, and the
       sink-line and ladder loops had no stability rows.
     - costs the DC row
     - Folded-cascode reference amplifier with matched drain voltages.
     - Rows ``reference_offset``, ``pm_sink_line``, ``pm_ladder`` and
       ``pm_ladder_sink``. The offset with mismatch is open
       (``reference_offset_mismatch``).
   * - 7
     - The sampler's hold error was 60 mV at slow.
     - costs SNDR
     - Bottom-plate sampling and shorter switches.
     - ``sampler`` bench (row ``hold_error``).
   * - 8
     - The G1 path delivered 3 of its 16 dB, at about 0.6 of its gain,
       because the network's time constant was near Ts.
     - costs the enhancement row
     - R_g C_g is Ts/8 to make up the parasitic capacitance at rp, C_S is
       1.5 pF, and one R_g chain a side carries less capacitance.
     - ``g1_path`` bench (rows ``g1_gain`` and ``g1_pole``); ``make
       long-sine`` compares 2048 cycles with the ideal loop outside CI.
   * - 9
     - The power-down current was negative: the operating point had the
       integrators out of reset, and the reset short joined the inputs.
     - hides the power-down row
     - reset_n is active low, so the operating point is the power-down
       state, and every reset switch also needs bias_en, so x1 and X_Q float
       in power-down.
     - Rows ``powerdown_current`` and ``input_pd_current``.
   * - 10
     - feedback_dac held four blocks.
     - review
     - The bias, reference and vcm form the cell ``reference``.
     - ``reference`` and ``dac`` benches.
   * - 11
     - DAC2's sources and sinks did not match, so the last op-amp's inputs
       sat 0.12 to 0.25 V above x1.
     - costs headroom at slow
     - DAC2's gate lines come from DAC1's devices by ratios of identical
       devices.
     - Rows ``dac2_common_mode`` and ``last_virtual_ground_cm``.
   * - 12
     - A whole-circuit transient took about 455 CPU-seconds and CI would
       exceed 180 CPU-minutes once the DC rows run with mismatch at every
       corner.
     - blocks CI on 2 cores
     - KLU and a charge tolerance of 100 fC in the whole-circuit decks, and
       a 2 us search bench for the comparators' mismatch samples. Looser
       tolerances stopped on a time step. The budget is still exceeded
       (``cpu/signoff-run``).
     - CPU times in the README.
   * - 13
     - In reset the last op-amp's inputs were shorted together and tied to
       x1, so it had no differential feedback, and X_Q sat at 0.27 V at slow
       and 0.29 V at tt until release.
     - costs the wake-up
     - The anchor and short are removed, and the reset switches are sized
       for mid-rail at slow. The banks drive G1 only from reset release.
     - ``integrator_wake`` (row ``wake_last_reset``, X_Q held within 50 mV),
       rows ``release_peak_negative`` and ``release_peak_positive``.
   * - 14
     - In power-down at fast, 100 C the input's sense node gave 0.13 uA into
       the leakage on x1 through the first integrator's reset switches.
     - costs the input row
     - The first integrator's reset switches also open in power-down.
     - Row ``input_pd_current``.
   * - 15
     - With both banks and four comparators on X_Q, the last op-amp had 3.4
       deg of margin in reset at fast, and 53.4 deg integrating.
     - rings at every wake
     - 50 kOhm in series with the reset switches, Miller capacitor 21 um,
       nulling resistor 12 um.
     - ``loop_last`` in all three states (row ``pm_last``).
   * - 16
     - ``pd`` low at power-up leaves the sequencer stopped with data_valid
       high, and a source resistance lowers the gain unnoticed.
     - misleads the user
     - Both are stated in Timing and Conventions.
     - Documentation only.
