Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working by hand
calculation and a behavioural loop model. A second reading of the plan later added the cases S1 and S2, and a
review of the first landed circuit, with one CI run of it, added V1 to V5, and a review of the signed-off circuit
added W1 to W9.
Each row names the failing case, its severity, the fix and the test or run that covers it. Where a row
says "pending", the covering test is on the open list in ``signoff/pending`` and has not been run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Whole-circuit runs of 1,000 to 1,300 BSIM4 devices may cost 0.5 to 3.5 s a cycle, and a 360-cycle tone record holds 1.4 in-band bins, so no SNDR can be read from it.
     - blocker
     - dc and offset records of 200 codes after DV; tone over 2560 coherent cycles (10 in-band bins) with a time-out set; CPU time a cycle measured at tt
     - ``tone`` bench prints its record length and bin count; CPU time a cycle and bench wall times in the README
   * - R2
     - PMOS units of 1500 µm² give 0.078 % sigma at ss_cold once the series stack and cold mobility are counted, against 0.07 %.
     - blocker
     - NMOS units of about 2000 µm², designed for 0.04 % at ss_cold
     - ``dac_sigma`` row (``dac`` bench, 30 seeds, every corner)
   * - R3
     - Meeting 0.07 % unit sigma leaves the worst of ten loop seeds at 67.2 dB.
     - major
     - design target 0.04 %
     - ``sndr`` row of the model at every corner and ten seeds, with the unit currents of the extracted array
   * - R4
     - A pfet_01v8 input pair at a 0.9 V common mode leaves no tail headroom at 1.7 V.
     - blocker
     - nfet_01v8 input pairs in every OTA
     - ``ota1``, ``ota2`` and ``summer`` benches print ``tail_margin_mv`` at every corner
   * - R5
     - PMOS steering switches leave under 0.54 V for source and cascode at ss_cold and 1.7 V.
     - blocker
     - NMOS units and low-Vt NMOS switches below the 0.9 V virtual ground
     - ``dac`` bench prints every stack device's VDS − Vdsat; crossing run ss, −20 °C, 1.7 V, res low (``make crossings``, Crossing corners)
   * - R6
     - A unit-sized mirror slews the 57 to 100 pF gate line for 10 to 16 µs, so the integrators are released with the DAC far off.
     - blocker
     - the bias amplifier drives the gate line through replica units; Iu of 2.29 µA
     - ``bias_startup`` row with the real ``dac_array`` as load; ``wakeup`` prints ``idac_release_ua``
   * - R7
     - DV rises after a fixed count whatever the bias does, so a wake-up row on DV alone cannot fail.
     - major
     - the wake-up figure is the later of DV rising and the DAC current within 0.5 %
     - ``wakeup`` bench (``benches/post.py``, tested in ``tests/test_settling.py``)
   * - R8
     - A clock that stops within two cycles of PD leaves a plain synchroniser holding DV high through power-down.
     - major
     - PD clears the synchroniser, counter, DV and DOUT asynchronously and asserts RST_INT
     - ``pd`` bench stops CLK after PD rises and prints ``dv_v``; the ``logic`` bench stops the clock on the PD edge and restarts it late, at RTL and gate level
   * - R9
     - Bias settling budgeted at the 7.5 µs limit at tt leaves 9.3 µs at ss_cold.
     - major
     - 5 µs budget at tt
     - ``bias_startup`` at ss_cold
   * - R10
     - The locked corners miss the resistor extremes (res low at −20 °C, res high at 70 °C), which move the bias currents by 1.32 times.
     - minor
     - crossing runs of every block bench, once outside CI
     - crossing runs of every block bench (``make crossings``, Crossing corners, Results). The first answer, every row met at both crossings, did not hold for the amplifiers, whose benches then ran at a fixed 10 µA (W1). Run again at commit 5e96342 with the amplifiers biased from the bias block: 15 of 15 rows met at both crossings, the summer's tail margin down to 50 mV at ``ss_cold_rlow``
   * - R11
     - The input resistance is 2·(R_in ∥ R_u), each DAC side swings ±3.5·Iu, the summer reaches ±0.225 V a side at ff_hot, and PMOS-source flicker exceeded the DAC noise share.
     - minor
     - corrected port table; R_u = 4·R_in; ±0.25 V swing budget; larger common-mode sources
     - ``dc`` bench; ``.noise`` run of the loop filter and DAC in the ``model`` bench (20 µV in band at every corner)
   * - S1
     - At ss_cold the summer wakes with its inputs and outputs at VSS. Its input pair is off, the first-stage CMFB cannot act through it, and both outputs can stay near 0 V after the inputs return to 0.9 V.
     - major
     - a small NMOS start-up sink on each first-stage output of every OTA pulls that node low once the CMFB has turned the loads off, so the output PMOS lifts the outputs even with the pair cut off
     - ``summer_wake`` bench (inputs and outputs from VSS at every corner) and its rows ``summer_wake_cm`` and ``summer_wake_gain``; without the sinks the output common mode stayed at 6 mV at ss_cold. A scratch whole-circuit wake-up at ss_cold, with INP and INN rising from VSS after PD falls, gave codes 3 and 4 after DV (mean 1.8 mV); that run is not in CI
   * - S2
     - A one-period tone record leaks the difference of INT1's end states into every in-band bin (about 62 dB for a perfect loop), and a Hann window discards the second harmonic with the tone.
     - major
     - rectangular window of the coherent record, with INT1's charge change over the record added to the first code; every in-band bin other than the tone counts, harmonics included
     - ``tests/test_spectrum.py`` (known second harmonic, one-period modulator records, wrong-sign correction)
   * - V1
     - A whole-circuit cycle cost 1.55 s of CPU at tt in the CI run of the first landing, against 0.6 s planned, and CI took 93 of its 120 minutes with the tone run starting 24 minutes in.
     - major
     - tone row first in the lock; one latch a bit in the DAC drivers, and device bypass. Breakpoints after rising clock edges only were tried and dropped, because a kit flip-flop then flipped at ff_hot; the control logic under d_cosim was measured and dropped, because its bridges doubled the time points. Every step and its figure is in the design failures under "Cycle cost, attempts". The budget is still missed: 1.408 s a cycle, CI 64 min 27 s and 388.0 CPU-minutes of sign-off in the CI run of commit b60638f, all on the open list
     - ``cpu_s_per_cycle`` of the ``tone`` bench; the CI wall and CPU time that ``.ci/run`` prints; both in the README
   * - V2
     - The input estimate converted INT1's charge change with the nominal R_in·C1/T at every corner, which errs by the corner's RC spread.
     - minor
     - every whole-circuit deck measures a spare R_in string and C1 at its own corner (``rin_kohm``, ``c1_pf``), and the post script converts with them
     - ``tests/test_spectrum.py`` (a record whose RC is 25 % off nominal: exact with the corner RC, wrong with the nominal one); ``make offset-long`` at ss_cold, where R_in·C1 is 623 ns: the 200-code estimates (−1.024 and −0.664 mV) lie within 0.054 mV of the 800-code ones (−0.970 and −0.714 mV) of the same seeds, against 0.30 and 0.18 mV with the nominal factor
   * - V3
     - The quantizer thresholds moved with the summer output common mode (0.93 to 0.94 V) against the 0.900 V ladder centre, and the ladder current passed small mirror units (3.5 % sigma). In place the quantizer gain was 1.20 at tt.
     - major
     - the summer's CMFB reference is the ladder centre tap, a common-mode servo removes the summer's own 30 to 40 mV offset, and the ladder current mirrors from 8/8 units on the reference line (0.40 to 0.42 % sigma)
     - ``quant`` bench driven through the real summer and bias block (gain 1.007 to 1.009, outer thresholds within 3.3 mV at every corner); ``ladder_current_sigma`` row over 30 seeds at every corner; ``summer`` bench common-mode error with the ladder current 3 % off
   * - V4
     - Charge balance makes the mean-code and offset rows pass for any code sequence, so a limit cycle or a clipped INT2 cannot fail them.
     - major
     - the ``offset`` and ``dc`` records print the code spread and the peaks of x1 and x2; the tone runs at ss_cold and ff_hot outside CI, because two more 2560-code runs do not fit the CPU budget
     - rows ``offset_code_spread``, ``offset_x1_peak``, ``offset_x2_peak``, ``mean_code_spread``, ``mean_code_x1_peak`` and ``mean_code_x2_peak`` at every corner; ``make tone-corners``: 73.23 and 70.90 dB at ss_cold; at ff_hot, run again with breakpoints after both clock edges, 69.90 and 72.71 dB with x1 at 0.50 to 0.52 V
   * - V5
     - ``dac.dev_pct`` compared unit 1 with a mean that holds the unit, which shrinks its spread by √(6/7).
     - minor
     - the deviation is scaled by √(7/6), with a comment in the deck
     - ``dac_sigma`` row on the extracted array
   * - M1
     - The loop model with every block at its budget clips x1 from 1.4 times the nominal loop gain at the 0.6 V swing budget and is unstable at 1.6 times, where the plan expected stability from 0.6 to 1.6 times.
     - minor
     - the swing is now measured in place (half-gain point, 1.28 to 1.50 V over the corners), and with the smallest of it the first set kept 77 dB and −1 dBFS from 0.8 to 1.5 times only: at 1.6 times x1 reaches the swing and at 0.7 times the SNDR stops rising above −7 dBFS, both outside the corners' 0.78 to 1.28 times. A re-centred set (C1 of 15 pF) needs C1 outside the architecture's range and loses 2.5 dB at 0.8 times. A search of both coefficients found sets at C1 of 13 pF that hold five of the six end cases (scales 0.7 and 1.6, three seeds), against one for the first set, and none that holds all six; the levels now take one of them (C1 13 pF, R_c1 8 and R_c2 10 segments), which misses at 1.6 times at one seed (−6 dBFS). Listed in ``signoff/pending``
     - ``scripts/loop_sweep.py`` sweep with and without ``--swing 1.29``, search and segments (loop model notes); ``loop_stable`` at every corner; transistor tone at ff_hot
   * - M2
     - The comparator noise estimate of the model bench is 1.2 to 1.6 mV rms, above the 1 mV budget of the architecture.
     - minor
     - none: comparator noise enters where the quantisation error does and is shaped with it, and the model carries the measured figure into ``sndr``
     - ``model`` bench (``comparator_noise_uv``) and the ``sndr`` row
   * - M3
     - With mismatch, the model's largest stable tone reads −9 dBFS at some seeds, most of them at ss_cold, against −1 dBFS without.
     - minor
     - none: the scan stops on its rise condition, because the DAC units' mismatch (no DEM) sets a second harmonic near −78 dBc that grows with the tone, so the SNDR stays near 73 dB from −12 to −7 dBFS; with equal units it rises. The ``sndr`` row carries the harmonic, and the datasheet states it
     - the loop model on the block figures of ss_cold seed 3 from the ``model`` bench, with and without equal units (design failures, "MSA of −9 dBFS at some seeds with mismatch")
   * - M4
     - The transistor tone at tt fell from 88.54 dB to 73.78 dB between two CI runs, with a flat in-band floor near −87 dBFS that the model at the same corner did not show.
     - major
     - cause found in the simulation, not the circuit: device bypass, added to the whole-circuit harness to cut the cycle cost, leaves 0.21 % of a code step rms in the DAC's charge each period, against 0.00006 % without it. CI kept bypass at first, because the tone without it did not fit CI's time; from commit e04becc no CI deck uses it (W2)
     - ``make dac-charge`` (``bypass_residue_pct`` 0.21187, ``exact_residue_pct`` 6.18e-05); ``make tone-exact``: 86.72 dB at tt with the first loop set, 86.76 dB with the present set at commit b60638f
   * - W1
     - The ``ota1``, ``ota2``, ``summer`` and ``summer_wake`` benches biased their amplifier from an ideal 10 µA at every corner, while the circuit gives 4.375·Iu, which follows VREF over res_high_po, so the margins and the crossing runs were read at the wrong current.
     - major
     - the four benches take their current from the real bias block, with the DAC array on its gate lines, the real ladder and copies of the other amplifiers' bias diodes; the copies in the ``dac``, ``bias`` and ``ladder_current`` benches were w = 4 µm against the amplifiers' 8 µm and now match them. The bias current is 10.18, 9.10 and 11.67 µA at tt, ss_cold and ff_hot, and 12.05 and 8.70 µA at the two crossings. R10 is answered again above
     - the OTA and summer rows at every corner in the CI run of commit 5e96342; ``make crossings`` again at that commit (Crossing corners, Results): 15 of 15 rows met at both crossings, with the tail margins of ota1, ota2 and ota_sum at 119, 97 and 50 mV at ``ss_cold_rlow``, against 138, 116 and 69 mV at ``ss_cold``
   * - W2
     - The ``tone`` row read 72.74 dB because its deck ran with device bypass, while the same circuit without it read 86.76 dB.
     - major
     - no CI deck uses device bypass or loosened tolerances: the whole-circuit harnesses and the model's threshold run lost them. KLU stays, shown against Sparse on the same deck with the same codes; the breakpoints after every clock edge stay, because without them the comparators and latches bubbled (design failures, "Comparator bubbles in the harness without breakpoints")
     - the ``tone`` row of the CI run of commit 5e96342, 83.85 dB, against ``make tone-exact`` at the same commit, 91.54 dB. The 7.69 dB between them is larger than the 1 dB asked for, and is the scatter of the rectangular window on one 2560-code record (3.08 dB standard deviation in the noise-free model over 64 start phases). With a Hann window the two views give 79.82 and 79.62 dB, within 0.2 dB, and two scratch runs of the modulator tone with tighter step control 79.83 and 78.88 dB (design failures, "Tone row 7.7 dB below the whole macro"). A windowed tone row is open (``tone_window``). The options that stay, KLU and the quantizer's reltol, each ran with and without them (README, Benches)
   * - W3
     - The sign-off cost about 390 CPU-minutes, so CI would need over three hours on two cores.
     - major
     - long records on the modulator without its control logic, which the ``wakeup`` bench checks against DOUT (row ``wakeup_dout``); quantizer thresholds from short windows centred on the ladder taps; ladder current from its operating point once the loop regulates; model block runs merged and the loop model stepped a period at a time; the mean-code runs of one corner share one block measurement. A breakpoint pulse with fewer corners cut a third of the time points but put the offset record into a limit cycle, and was dropped (design failures, "Cycle cost without bypass, attempts"). No analog block left transistors. The budgets are not met and stay in ``signoff/pending``
     - the CPU and wall time that ``.ci/run`` prints: 251.1 CPU-minutes of sign-off and 51 min 29 s of CI on 8 cores in the CI run of commit 5e96342, against 388.0 and 64 min 27 s for commit d9e607c, both still over budget; the old and new decks give the same offsets on one die (within 0.026 mV), mean codes (within 0.006 %FS) and tone up to the record's scatter (README, Results)
   * - W4
     - In each DAC unit the drain-end devices carry about 70 % of the current's sensitivity to threshold, and the drain halves stand in a pattern that is not symmetric about the array centre, so a linear gradient leaves each unit a systematic error.
     - moderate
     - open: the array is redrawn in the next step, which draws OTA1 and the comparator
     - pending (``review_w4``)
   * - W5
     - The input offset sigma is about 1.07 mV by a hand estimate, most of it from the DAC's common-mode PMOS sources, and the datasheet gave the range of five seeds.
     - moderate
     - open: the offset sigma over 30 seeds a corner and the common-mode sources come with the next step
     - pending (``review_w5``)
   * - W6
     - The model counted the DAC's mid-scale unit error twice, in ``input_offset_v`` and in the unit currents.
     - minor
     - ``input_offset_v`` now leaves the units' own mid-scale error to the loop, which builds its DAC from the same units; the bench also prints the offset that the codes read (``measured_offset_mv``)
     - ``test_offset_with_unequal_units_meets_the_charge_balance`` (counting it twice misses the balance by 13.7 mV), ``test_codes_read_the_offset_that_the_net_currents_give``, ``test_offset_leaves_the_units_own_error_to_the_loop``
   * - W7
     - The ``.noise`` run held the DAC at code 3, so noise common to every unit entered with the weight of one step.
     - minor
     - ``.noise`` runs at codes 0, 3 and 7; the common part, 54 ppm of the DAC level at tt, is fitted apart and scales each period's DAC output in the model
     - ``model`` bench (``noise_code0_uv``, ``noise_code3_uv``, ``noise_code7_uv``, ``tone_noise_uv``): 25.18 µV in band at the −6 dBFS tone at tt, against 20.23 µV without the scaling; ``test_common_noise_grows_with_the_dac_level``, ``test_noise_split_recovers_its_parts``
   * - W8
     - The largest stable tone stopped where the SNDR stopped rising, so the DAC's mismatch harmonic made it read −9 dBFS for a loop that was stable at −1 dBFS.
     - moderate
     - stability alone: x1 and x2 inside the swing measured in place, and the quantizer input inside its no-overload range (one threshold spacing past each outer threshold) unless the tone itself is above full scale. ``loop_stable`` runs at every seed of the ``sndr`` row at tt, and the project row ``loop_stable_corners`` at every corner and seed. With this rule the loop at ff_hot, whose R_in·C1 gives 1.28 times the nominal loop gain, overloads the quantizer from −3 dBFS with x1 at 0.39 V against a 1.49 V swing, so ``loop_stable_corners`` is not met there and stays in ``signoff/pending``
     - ``loop_stable`` and ``loop_stable_corners`` in CI; ``test_tone_above_full_scale_makes_the_loop_unstable``, ``test_mismatch_harmonic_does_not_lower_the_largest_stable_tone``, ``test_overload_beyond_what_the_tone_asks_is_unstable``; ``scripts/loop_sweep.py sweep --swing 1.29`` (loop model notes)
   * - W9
     - The runs outside CI described the first loop set and ran with device bypass.
     - minor
     - each was run again with the present circuit and no bypass: the tone at ss_cold gave 82.44 and 78.98 dB and at ff_hot 87.34 and 81.16 dB, all above 68 dB; the 200- and 800-code offsets at ss_cold agree within 0.005 mV; the overload case recovered within 16 cycles; the DAC's charge left 0.00143 % of a code step rms, and 0.184 % with device bypass. No run failed
     - ``make tone-corners``, ``make overload`` (commit e04becc, the same circuit), ``make offset-long``, ``make dac-charge``, ``make crossings`` and ``make tone-exact`` (commit 5e96342), in README, Runs outside CI
