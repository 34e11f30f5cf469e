Design review of gmc_cell
=========================

The findings on the plan of gmc_cell, and what the first pass did about each.
"Not yet run" means that no run covers the finding yet. Figures name the run that made them.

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
     - No capacitor on the outputs. A capacitor from X to the NMOS cascode sources was simulated first and gave a CMFB phase margin of about -10 deg at every corner (X and the outputs are two integrators, and the capacitor's feed-forward into the cascode source adds a right-half-plane zero at gm9/Cc). X is now a cascoded diode node, so the CMFB loop has one dominant pole at the outputs.
     - ``cmfb_loop`` and ``diff_loop`` rows at every corner in ``signoff run``; the capacitor-removed fault has nothing to remove (``signoff/pending``)
   * - R2
     - A constant-gm core on ``res_xhigh_po`` loses gm at ss_cold and draws too much current at 85 degC with low R.
     - high
     - The core resistor is ``res_high_po``. The core device is LVT, not native (see doc/gmc_cell.md): a native core with a source-follower gate lift lost regulation at sf and at ff, 85 degC.
     - ``diff_loop`` at ss_cold and ``op`` at every corner in ``signoff run``; the hot low-R crossing is not yet run
   * - R3
     - The CMFB loop lay wholly inside the cell, so no bench could break it on the extracted netlist.
     - high
     - CMSENSEP and CMSENSEN are ports. Every bench ties them to the outputs, and ``cmfb_loop`` puts its probe between them.
     - ``cmfb_loop`` on the extraction in ``signoff run``
   * - R4
     - The native CMFB pairs had no Vds at ss_cold, and undegenerated pairs saturated at 0.07 V.
     - high
     - Folded CMFB amplifier with PMOS loads near VDDA, split tails joined by ``res_xhigh_po`` (about 160 kOhm), and the output X on an NMOS cascode branch. The hand-model headroom check is not built yet.
     - ``op`` and ``cmfb_loop`` at ss_cold; hand-model test not yet run; ``swing`` not yet run
   * - R5
     - The kit's library sections pair ss and ff transistors with nominal passives, and without mismatch the sizer's PSRR is infinite.
     - medium
     - ``keigm/kit.py`` reads the kit's section and swaps in the corner's resistor and capacitor files, as signoff does. The mismatch runs on the winner belong to the sizer.
     - ``tests/test_kit.py`` (file composition); the 1% comparison with ``signoff sim`` is not yet run
   * - R6
     - Planted faults that may not fail: a PMOS cascode at 0.35 um costs about 3 dB, a half-W native device about 10% of gm.
     - medium
     - The cascode fault will cut an NMOS cascode. The half-W fault will be computed by hand first.
     - not yet run (faults not planted)
   * - R7
     - The offset budget left out the NMOS sinks and took the native mismatch as 6.0 mV um.
     - medium
     - ``keigm/kit.py`` carries 8.05 mV um for the native device and all three terms. The offset bench is not written yet.
     - not yet run
   * - R8
     - The table-swap fault read tables that CI never built, and a seed that misses UGF would catch nothing.
     - medium
     - To be built with the sizer (reduced char in CI, ``--check gain``).
     - not yet run
   * - R9
     - sf and fs at -40 degC and 85 degC at 1.08 V were missing from the crossings.
     - medium
     - Listed among the crossings to run outside CI.
     - not yet run
