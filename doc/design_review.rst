Design review of gmc_cell
=========================

The findings on the plan of gmc_cell, on the landed first pass and from a second reading of the plan, and what the work did about each.
"Not yet run" means that no run covers the finding yet. "The signoff run" is the run named under Figures in doc/gmc_cell.md.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - CMFB Miller capacitors from X to the outputs load each output and put a right-half-plane zero near the CMFB crossover, pulling the differential UGF to 5 to 9 MHz.
     - high
     - The capacitors run from each output to the source of the cascode above the X sink, so their current returns into X through a low impedance and nothing runs forward through them. A capacitor from X to the output cascode source gave -20.6 deg and plain Miller to X 31.1 deg in the same trial. Each capacitor loads its output for differential signals and is in the UGF figures.
     - ``cmfb_phase_margin`` and ``unity_gain_frequency`` on 30 samples at seven corners in the signoff run
   * - R2
     - A constant-gm core on ``res_xhigh_po`` loses gm at ss_cold and draws too much current at 85 degC with low R.
     - high
     - The core resistor is ``res_high_po``. The core device is LVT, not native: a native core with a source-follower gate lift lost regulation at sf and at ff, 85 degC.
     - ``unity_gain_frequency`` at ss_cold and ``total_current`` at ff_hot in the signoff run; ss at 85 degC with low R in ``studies/crossings_extracted.txt`` (56.1 uA worst on trial 14, over the design's 54 uA and under the locked 60 uA, and 51.98 uA since xrb was lengthened to 43.8 um)
   * - R3
     - The CMFB loop lay wholly inside the cell, so no bench could break it on the extracted netlist.
     - high
     - CMSENSEP and CMSENSEN are ports. Every bench ties them to the outputs, and ``cmfb_loop`` puts its probe between them.
     - ``cmfb_loop`` on the extraction in the signoff run
   * - R4
     - The native CMFB pairs had no Vds at ss_cold, and undegenerated pairs saturated at 0.07 V.
     - high
     - Folded CMFB amplifier with PMOS loads near VDDA, split tails joined by ``res_xhigh_po`` and the output X on an NMOS cascode branch. The hand model checks 0.1 V of Vds - Vdsat on every CMFB device at ss_cold, and ``keigm size`` rejects every trial that misses it. The hand sizes missed it on the sinks xsa and xsb (0.063 V) and the loads xla and xlb (0.097 V). The adopted sizes (trial 14) keep 0.113 V or more by hand at ss_cold, and ngspice gives xsb 0.110 V and xla 0.121 V there. At ff_hot the hand model gave the CMFB cascode xna 0.085 V on trial 14. The CMFB loop mend (N11) lifts it to 0.109 V, and every CMFB device keeps 0.102 V or more by hand at tt, ss_cold and ff_hot; the extracted cell's operating point at ff_hot reads 0.109 V on xna (``studies/cmfb_mend.txt``).
     - the headroom precheck of ``keigm size``; ``keigm hand`` in CI, ``studies/hand_vs_ngspice.txt``, ``studies/operating_point.txt`` and ``studies/cmfb_mend.txt``; ``op`` and ``cmfb_loop`` at ss_cold; ``swing`` in the signoff run
   * - R5
     - The kit's library sections pair ss and ff transistors with nominal passives, and without mismatch the sizer's PSRR is infinite.
     - medium
     - ``keigm/kit.py`` reads the kit's section and swaps in the corner's resistor and capacitor files, as signoff does, and ``keigm char`` builds every table from it. The table's drain current and the fitted ``res_high_po`` agree with ``signoff sim`` at ss_cold to better than 1e-6, and the kit's own ``ss`` section would put the resistor 12.1 % low. ``keigm size`` runs its trials at the locked corners that keigm composes, and its candidates on the lock's 30 samples at all seven corners through ``signoff sim``, the psrr bench included.
     - ``tests/test_corners.py`` (1 % against ``signoff sim`` at ss_cold); ``tests/test_kit.py``; the candidates in ``design/gmc_cell/report.md``
   * - R6
     - Planted faults that may not fail: a PMOS cascode at 0.35 um costs about 3 dB, a half-W native device about 10 % of gm.
     - medium
     - Superseded by M4 and S2.
     - see M4
   * - R7
     - The offset budget left out the NMOS sinks and took the native mismatch as 6.0 mV um.
     - medium
     - ``keigm/kit.py`` carries 8.05 mV um for the native device, and ``keigm.mismatch`` sums every device. On the hand sizes it gave 2.82 mV of offset sigma at tt, mostly from the input pair, and the hand model's three terms 2.81 mV. ``keigm size`` rejects every trial over 2.5 mV by hand, and the adopted sizes give 1.97 mV at tt by the linear budget. The offset bench reads 1.80 to 1.83 mV on 30 extracted samples per corner.
     - ``offset_sigma`` in the signoff run
   * - R8
     - The table-swap fault read tables that CI never built, and a seed that misses UGF would catch nothing.
     - medium
     - The char runs in CI (``make char-ci``: the full grid at tt, ss_cold and ff_hot, with NMOS lengths to 20 um so that the swapped lookup stays on the table). ``keigm size ... --trials 0 --check dc_gain`` judges the gain row alone, against the sizer's target of 50 dB, because the swapped seed still gives 41.3 dB at tt.
     - the fault ``tables_swapped`` in the signoff run; ``make char-ci`` in ``.ci/run``
   * - R9
     - sf and fs at -40 degC and 85 degC at 1.08 V were missing from the crossings.
     - medium
     - Run outside CI with the loop, op and start-up benches on 30 samples, on the extracted netlist of the adopted sizes. On trial 14 the gain missed the design's 46 dB at ff and fs, 1.08 V, 85 degC (43.1 and 44.1 dB) and at ss, 85 degC with low R and C (45.1 dB); the longer PMOS cascodes of N3 mend all three. The current missed the design's 54 uA at ss, 85 degC with low R and C (55.5 uA) until xrb was lengthened from 41.51 to 43.8 um after the CMFB loop mend. It now reads 51.98 uA, and every row of those benches holds at every crossing (``doc/gmc_cell.md``, Current at the hot low-R crossing).
     - ``studies/crossings_extracted.txt``

Findings on the landed first pass
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The 1 x 1 um and 4 x 1 um core moved the total current with a sigma near 13 %, so the worst samples drew 66.5 uA at ff_hot and gave 9.91 MHz at ss_cold although the nominal figures passed.
     - high
     - Core of long devices, every mirror at the core's length, and a sizer precheck of 2.5 % on the hand estimate at ss_cold. The adopted sizes (NMOS 8.16 / 5.25 against 65.3 / 5.25, K = 8, PMOS 12.88 / 8.04) give 1.92 % at tt after extraction and 2.40 % at ss_cold on 30 samples, 1.67 % at tt on 300 schematic samples and 1.81 % by the linear budget.
     - ``total_current``, ``current_margin``, ``unity_gain_frequency`` and ``ugf_margin`` on 30 samples at seven corners in the signoff run
   * - M2
     - No locked corner held the hot fast case where the PTAT bias draws most.
     - high
     - Corner ``ff_hot`` in the lock; every row runs there.
     - every row at ``ff_hot`` in the signoff run
   * - M3
     - With X a diode the CMFB loop had 16 to 19 dB of gain, and mismatch moved the output common mode by up to 101 mV.
     - high
     - X is mirrored from the diode ``xd`` and is a high-impedance node, compensated by MiM capacitors to ``nb``. Loop gain 73.8 dB or more, CM error 9.55 mV or less after extraction on 30 samples; see N1 for the tail on 300.
     - ``cmfb_loop_gain``, ``cmfb_phase_margin_design`` and ``cm_error`` on 30 samples; the fault ``cmfb_compensation_removed``
   * - M4
     - Faults that passed the locked rows. An NMOS cascode at 0.15 um cost 0.9 dB; a half-W input device left the worst PSRR sample at 46.8 dB.
     - medium
     - The cascode fault cuts the PMOS cascode, whose stack sets the output resistance, and fails the project row ``dc_gain_margin`` (46 dB). The half-W fault moves the worst PSRR sample from 64.6 to 52.5 dB after extraction and fails the project row ``psrr_margin`` (55 dB).
     - faults ``cascode_short`` and ``half_input_width`` in the signoff run
   * - M5
     - No row judged start-up.
     - medium
     - ``startup`` bench with project rows ``startup_settled`` and ``startup_time`` for ramps of 100 ns and 10 us, on 30 samples at every corner.
     - ``startup_settled`` and ``startup_time`` in the signoff run
   * - M6
     - Offset sigma was 3.6 mV against the 2 mV stretch row; noise at ss was 29.1 nV/rtHz against 30.
     - low
     - The linear budget gave 2.82 mV at tt on the hand sizes, mostly the input pair of 20 / 0.9. The adopted pair of 41.12 / 0.89 gives 1.97 mV at tt, and the offset bench 1.80 to 1.83 mV on 30 extracted samples at each corner and 1.98 mV on 300 schematic samples at tt. The noise bench reads 22.9 nV/rtHz at ss, the worst corner. In an earlier run of ``keigm size`` with a 2 mV precheck and the area precheck, the two candidates that held every binding row drew 52.4 and 53.4 uA on their worst samples against 50.1 uA of the hand sizes and did not beat them, so the sizer's precheck stands at 2.5 mV.
     - ``offset_sigma`` and ``input_noise`` in the signoff run

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - No row judged start-up, so a cell that stays dead after the supply ramp could pass benches that solve for the live operating point.
     - high
     - As M5. The deck counts a cell with under 1 uA at its operating point as dead, so a dead solution cannot match itself.
     - ``startup_settled``, ``startup_time``; ``tests/test_startup_bench.py``
   * - S2
     - The cascode and half-W faults passed the 40 dB gain and 40 dB PSRR rows.
     - high
     - Project rows between the clean and the faulty figures. The cascode fault fails ``dc_gain_margin``. The half-W fault fails ``psrr_margin`` (55 dB), which lies between the faulty worst sample (52.5 dB) and the clean worst of 300 samples at ss_cold (58.6 dB).
     - faults ``cascode_short`` and ``half_input_width`` in the signoff run
   * - S3
     - PSRR samples only at tt would miss a supply path near saturation at ss_cold.
     - medium
     - The lock runs the 30 PSRR samples at every locked corner. The worst extracted sample is 64.6 dB at ss_cold, and 58.6 dB on 300 samples there.
     - ``psrr_vdd_diff`` and ``psrr_margin`` in the signoff run

Findings on the sized design
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - With 300 samples at ss, ss_cold and ff_hot, 14 of 900 samples put the output common mode more than 15 mV from VCM (up to 22.3 mV), while the 30 gated samples read at most 14.0 mV, and a redraw of the same circuit failed ``startup_settled`` at ss. The CM sigma was 5.5 to 6 mV.
     - high
     - CMFB pairs at 1.3 uA and gm/ID 26 with 153 kohm of degeneration, which keeps their 0.2 V of linear range at 1.4 times the transconductance, CMFB sinks at 6 um, and 0.4 pF of compensation for the faster loop. ``keigm size`` rejects every trial whose hand CM sigma by the linear budget exceeds 4.5 mV at ss_cold. The adopted sizes give 3.5 to 4.2 mV by hand over the seven corners (6.2 mV at tt and 6.87 mV at ss_cold before). On 300 extracted samples one of 900 lies past 15 mV (15.5 mV at ss_cold, sample 59), with an RMS of 3.5 to 4.1 mV.
     - the CM-sigma precheck of ``keigm size``; ``studies/cm_tail_extracted.txt``; ``cm_error``, ``startup_settled`` on 30 samples in the signoff run
   * - N2
     - Systematic offset unseen. One input device at half W gives some 30 to 40 mV of input offset, and no bench printed it; a sigma statistic over samples would not see it either.
     - high
     - ``benches/offset.sp`` prints each sample's input offset. The project row ``offset_worst`` holds the worst absolute sample at 8 mV, about four hand sigmas (1.97 mV at tt by ``python -m keigm.mismatch``). The half-W patch has a second ``[[fault]]`` entry on it, and the faulty cell reads 21.6 to 43.1 mV on every extracted sample against 4.20 mV clean.
     - ``offset_worst`` and ``offset_sigma`` in the signoff run; the fault ``half_input_width_offset``
   * - N3
     - Output-stack headroom unseen. Half W on the NMOS output cascode xm7 moved no row, and at ff, 1.08 V, 85 degC the gain fell under the design's 46 dB (43.0 dB worst of 300 samples on trial 14).
     - high
     - ``benches/swing.sp`` measures the output range where the DC gain holds 40 dB. Project rows hold 0.92 Vppd at the corners of 1.2 V and over (``swing_margin``) and 0.55 Vppd at 1.08 V (``swing_low_supply``), and the xm7 fault fails the first (0.877 against 1.007 V worst extracted, on 4 of 150 samples). At the crossing the PMOS stack, not the NMOS one, set the gain: the native input devices' gds is fixed by DIBL at their longest length, so the PMOS cascodes went from L 0.89 to 1.5 um at the same gm/ID. The gain there is 49.5 dB worst of 300 extracted samples, at 76 um2 and 4 to 5 degrees of phase margin. Raising the PMOS cascode bias instead topped out near 49 dB nominal and squeezed the folding sources at every corner. The 0.8 Vppd stretch row is still not met at ss (0.69 Vppd).
     - ``swing_margin``, ``swing_low_supply`` and the fault ``nmos_cascode_half_width`` in the signoff run; the crossing in ``doc/gmc_cell.md`` (Crossings)
   * - N4
     - Bench tests that cannot fail: the probe's current injected in common mode, ``abs()`` dropped from the CM error and the dead-cell threshold at 25 uA passed the tests, and a loop with no unity crossing printed a number.
     - medium
     - A behavioural cell with input current and a negative CM offset, and each one-line error applied by a patch to a copy of the deck, which the hand-figure tests then fail. A loop without a crossing gives no UGF and ngspice's error voids the run. The start-up deck now judges ``settled`` over the last 5 us as well as at the check.
     - ``tests/test_benches.py``, ``tests/test_startup_bench.py``, ``tests/cases/bench_errors/``
   * - N5
     - Model binning depends on ngspice's compatibility mode. Without ``ngbehavior=hsa`` the native device at L = 0.6 um draws 41 to 50 % more current at the same bias, and a 1 um wide LVT device at 0.15 um 4 % more at ff_hot. A view simulated with other settings than signoff's would not describe the signed-off cell.
     - medium
     - Every simulation of a view runs with signoff's ngspice settings through ``keigm/spice.py``, which writes them, ``ngbehavior=hsa`` among them, into each run folder's ``.spiceinit``. The xschem testbench says so in its own text and code block, and ``keigm views`` writes the ``.spiceinit`` beside its netlist, because ngspice reads the compatibility mode before the circuit and a control block sets it too late. The Verilog-A comparison and the measurement of the model's parameters run their decks the same way.
     - the model comparison of ``make views`` in CI (``keigm/checks/model_match.py``); ``tests/test_views_symbol.py`` runs the testbench's netlist at tt
   * - N6
     - The search adds nothing. Of 201 trials at 1 pF only the seed was on target at the sizing corners. The design margins were two to three times the measured gap between the nominal schematic and the worst extracted sample.
     - high
     - The margins now come from the measured gap (``studies/margin_gap.py``, 1.2 times the gap over the project rows). ``studies/search_quality.py`` measured four samplers against a random one at equal trials: the hand prechecks reject every draw of the random sampler and of Optuna's NSGA-II, and the gain and current targets removed most of what was simulated. With the measured margins, TPE and pymoo's NSGA-II find trials of their own on target at the sizing corners, but each of the four tried on 30 samples at seven corners misses ``psrr_methods_agree``, the transient PSRR disagreeing with the .ac figure by up to 38 dB on 87 to 112 of the 210 samples. In the one sample read closely (trial 160 of the third attempt, fs sample 13) the output common mode still drifts by 1.5 mV over the record that starts 4 us into the transient, where the design in place stays within 1 uV. After three recorded attempts no candidate beats the seed, and ``keigm:search_gain`` stands in ``signoff/pending``.
     - ``studies/search_quality.txt``; ``studies/search_attempts/``; ``doc/sizing.md`` (Search quality, Search attempts)
   * - N7
     - Nonphysical table points. The native tables hold points with gm/ID above 1/UT (685 over 1 pA at tt and 1227 at ss_cold, 4416 and 7848 in all), every one at W = 0.42 um and L = 0.905 um in deep weak inversion.
     - low
     - ``keigm char`` marks every point over 1/UT at the table's temperature and prints the count per table, and ``keigm/lookup.py`` refuses a request or an interpolation that reaches a marked point. Tables written before the mark get it when they load. The sizer's gm/ID stays under 26 /V, and the hand model and the sizer's check print the same figures as before.
     - ``tests/test_physical_bound.py``, ``tests/test_char.py``, ``tests/test_lookup.py``; the counts in ``doc/char.md`` (Points over 1/UT)
   * - N8
     - Oscillating cells read as stable. Every one of the 95 trials on target of the three search attempts holds a common-mode limit cycle near 10 MHz at tt and ss_cold without mismatch, while ``cmfb_loop`` reads 83.5 to 95.6 degrees at the first unity crossing of its loop gain and misses the later crossings of the resonance. ``psrr_methods_agree`` caught it on about half of the samples, and N6 read it as a drift of the output common mode. The design in place carries the same mode with a damping ratio of 0.014 to 0.031 at the sizing corners.
     - high
     - ``benches/cmfb_loop.sp`` now reads the phase margin as the least over the first and the last falling unity crossing, at 200 points a decade, and prints the gain margin. A project row holds 6 dB of gain margin on 30 samples at seven corners. Trial 14 missed it (2.62 dB worst extracted, ff), and the CMFB loop mend (N11) meets it. The sizer judges the gain margin at the sizing corners with 1 dB of margin, and the hand CMFB loop (N9) rejects a trial before simulation. ``benches/cm_step.sp`` and ``keigm/settling.py`` measure the settling time after a 1 mV step on VCM, the second reading in the time domain that the study uses.
     - ``tests/test_benches.py`` (a resonant behavioural cell, and the first-crossing deck as a planted patch); ``cmfb_gain_margin`` in the signoff run; ``tests/test_settling.py``; ``studies/cm_settling.txt``; ``doc/sizing.md`` (Search attempts)
   * - N9
     - The hand CMFB loop read the pair's peaking 3.5 to 5.6 dB too low at 1 pF, so a seed rule on it took the largest MiM, which oscillates. The model left out the drain's share of the channel charge (a transcapacitance from drain to source), split the gate capacitance as if the channel were off at Vgs = 0, and counted the overlap twice. Past about 1 pF of MiM the broken loop's own pair is unstable, and the bench's .ac then reads a sound margin.
     - high
     - ``keigm char`` stores BSIM's cgs and cgd (tables of format 3), and the model takes the transit term and counts the overlap once. On the design in place and three seeds at tt, ss_cold and ff_hot, 1 and 4 pF, the hand gain margin lies within 0.87 dB of the bench and the phase margin within 3.5 degrees, and both find a second crossing in the same six cases. The sizer rejects a trial whose hand loop has an unstable pole, open or closed, and draws the seed's MiM and degeneration on a grid where both margins stand furthest over their targets.
     - ``tests/test_cmfb_loop.py``; ``studies/cmfb_peaking.txt``; ``doc/char.md`` (CMFB loop)
   * - N10
     - Two planted faults were caught by the worst mismatch sample only. The xm7 half-W fault failed ``swing_margin`` on 4 of 150 extracted samples (47 of 600 on a 300-sample schematic redraw), and the half-W input fault sat 1.9 dB under ``psrr_margin`` on 27 of 210 samples, so another draw could have passed either.
     - medium
     - Each fault points at a figure that it moves past its row on every sample. ``keigm/checks/swing.py`` prints the skew of the 40 dB range from vod = 0, and ``swing_skew`` holds it to 25 mV (clean 10.2 mV worst extracted, the fault 35.0 to 56.8 mV on every extracted sample at ff_hot). ``psrr_matched`` holds the PSRR of the cell without mismatch to 80 dB (clean 96.3 dB worst corner extracted, the fault 54.3 to 61.3 dB). The design was not changed.
     - faults ``nmos_cascode_half_width`` and ``half_input_width`` in the signoff run; ``tests/test_swing.py``; ``doc/gmc_cell.md`` (Decisive catches for the two narrow faults)
   * - N11
     - The mended ``cmfb_loop`` bench reads the design in place at 8.3 degrees of CMFB phase margin on the schematic (sf sample 23, 130 of 210 samples under the locked 45 degrees) and 1.04 dB of gain margin, because the pair near 10 MHz crosses 0 dB again. The extracted cell passes the locked row, since its parasitics damp the pair (2.62 dB of gain margin worst), but the margin is the layout's and not the design's.
     - high
     - A hand change of three pairs of CMFB devices, chosen with the hand CMFB loop and confirmed a pair at a time on the bench. The sinks xsa and xsb at 4.0 / 10 um move the pole of the mirror's diode from 11.7 to 5 MHz, under the pair, so above it only the direct half of the CMFB signal reaches X; the MiM at 13.25 um a side lowers the pair's Q, and the degeneration at 22.5 um lowers the loop gain. The loop now crosses unity once. The signoff run at commit dc9fff7 (2026-12-23 12:24 UTC) passes ``cmfb_gain_margin`` and ``cmfb_phase_margin`` on 30 extracted samples at seven corners, and a 300-sample redraw at seed 11 at ff holds 69.5 degrees and 6.97 dB on the schematic and 58.3 degrees and 7.28 dB on the extracted cell. The stretch row ``offset_sigma`` reads 2.25 to 2.29 mV on the new extracted draw, since the layout change renumbers the extracted devices; the schematic's figure is unchanged, and the row stands in ``signoff/pending``.
     - ``cmfb_gain_margin`` in the signoff run; ``studies/cmfb_mend.txt``; ``tests/test_cmfb_loop.py`` (the peaking of the design before the mend kept as a case); ``doc/gmc_cell.md`` (CMFB loop mend)
   * - N12
     - The 4 pF re-size of 2026-12-22 lost the CMFB phase margin (34 degrees at ff against the locked 45) on the seed and its one simulated trial, because the sizer had no CMFB loop and the compensation never followed the load.
     - medium
     - With the hand CMFB loop in the sizer (N9), the seed draws its MiM and degeneration at 4 pF, and trials with an unstable, thin or peaking loop are rejected before simulation. The re-size ran twice at seed 7 on commit 2975de2 with equal reports apart from the time lines, and once at seed 11. Every trial run on mismatch holds ``cmfb_phase_margin`` (80.6 to 84.3 degrees). The UGF and the current stay missed, as the hand estimate expects (6.73 MHz at 58.9 uA at best against 6.11 MHz at 60 uA by hand).
     - ``design/gmc_cell_4pf/report.md``; ``studies/search_attempts/4pf_tpe_seed11/``; ``doc/sizing.md`` (The re-size with the hand CMFB loop)
   * - N13
     - The fault ``tables_swapped`` expected the sizer's gain check to print a miss, but since the seed draws its MiM from the hand CMFB loop, the swapped tables stop the sizer before the check, with the reason that no MiM gives a stable loop. The faults run that should have shown it after the seed rule landed was cut off with its machine.
     - medium
     - The entry expects the sizer's reason, which only the swapped tables produce (the clean seed meets the gain check at 58.06 dB). The signoff run at commit dc9fff7 failed the fault on its old line and showed the change.
     - the fault ``tables_swapped`` in the signoff run; ``doc/sizing.md`` (Check and the table-swap fault)
   * - N14
     - The search added nothing to its seed. With the CMFB loop mended in the sizer and the stretch prechecks ranking trials instead of rejecting them, attempt 4 (``tpe`` and ``random``, seed 7) found no candidate that holds every locked and project row on 30 samples at seven corners. Its best, trial 25, reaches a guaranteed FOM of 358 MHz pF/mA on the schematic but misses ``startup_settled`` on 16 of 420 runs, because its output common-mode error (16.97 mV) passes the 15 mV with which the start-up bench counts a cell as settled.
     - medium
     - Recorded as the fourth attempt with its reason, nothing adopted, and ``keigm:search_gain`` stays in ``signoff/pending``. The next attempt needs the common-mode sigma as a hard precheck, since the start-up bench binds it. The design in place, with its hand changes since, reads 265 MHz pF/mA on the extracted cell in the CI run of 088ca48.
     - ``doc/sizing.md`` (Attempt 4); ``studies/search_attempts/attempt4_tpe_seed7/`` and ``attempt4_random_seed7/``
   * - N15
     - The crossings study runs no swing bench but was said to hold every row. At ff, 1.08 V, 85 degC, low R and C, the swing fails ``swing_low_supply``.
     - low
     - Listed in ``keigm:stretch:swing``. The notes name the benches run.
     - ``signoff/pending``
