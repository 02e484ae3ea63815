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
       ``quantizer`` bench ``decision_ns`` (project row ``decision_time``,
       open at fast) at every corner.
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
       the planted fault ``tests/faults/dwa_signed_step.patch``. Model SNDR with
       DAC mismatch: pending (``model``).
   * - 7
     - The DC budget left out the reference amplifier's offset and the
       window residue: 14 to 16 mV against 12 mV.
     - costs the DC row
     - First op-amp 2 mV, reference amplifier 1 mV, residue 4.5 mV.
     - ``dc_offsets`` row with mismatch samples, and the project row
       ``dc_offsets_positive`` at +0.3 V. The offsets of both amplifiers are
       not printed yet.
   * - 8
     - A 15 uA diode mirror slews the 15 pF DAC gate line for 0.55 us, so
       the DAC is not settled at data-valid.
     - costs wake-up
     - Reference amplifier with tens of uA for the gate line, every line
       settled to 0.1 % by cycle 10.
     - ``reference`` bench ``settle_ns``; the dc benches start with every line
       discharged.
   * - 9
     - VQH/VQL from a 15 uA ladder with 20 pF settle with 235 to 320 ns.
     - costs wake-up and agreement
     - Ladder of 80 uA or more, time constant at most 50 ns.
     - ``quantizer`` bench ``span_error_pct`` 250 ns after bias_en (project row
       ``ladder_settled``, met at tt, open at slow and fast).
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
     - Pending: the ``.noise`` estimate belongs to the model (``model``).
   * - 12
     - 2 ns of a 31.25 ns period is alpha = 0.064, not 0.06.
     - minor
     - alpha = 0.064 at most.
     - ``quantizer`` bench ``decision_ns`` at slow.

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
     - Still open (``g1/agreement`` in ``signoff/pending``). At +0.3 V and tt
       the transistors give 0.071 V, close to the loop without G1.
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
     - Already handled: the ladder runs at 120 uA. ``quantizer`` bench
       ``span_error_pct`` (project row ``ladder_settled``) is 0.58 % at tt
       and 5.4 % at slow, and gives no value at fast, so the row is open.
   * - 5
     - The DWA pointer reads the thermometer code on the edge that changes
       it, so a fast comparator makes it step by the new code.
     - costs SNDR
     - Fixed: the logic captures the code on the falling edge and steps the
       pointer from that copy on the next rising edge.
     - ``logic`` bench (codes change 2 ns after the rising edge).
