Design review
=============

The plan was reviewed twice, each time from the specification and the plan alone, by working concrete cases
through it; nothing was simulated in either review. The design carries every fix below. The last column
names the bench or run that covers each case, or the part that will bring it while that part is not built yet
(those parts stand in ``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A wrong prediction in a far window presets a top plate below ground, the off NMOS conducts and the held
       sample is lost.
     - serious
     - Free first decision before any capacitor moves; a sign disagreement counts as a saturation and the search
       goes on conventionally. Far windows are confirmed by ordinary decisions first (second review, case 3).
     - ``overrange`` bench at every corner (project row ``overrange``)
   * - Test-mode centres taken at ideal inputs miss 32 +-3 through gain error.
     - serious
     - Centres are found from two TM=01 conversions (fitted gain and offset), in the bench and in the tester
       procedure. Top-plate parasitics budgeted at 4 %.
     - ``testmode`` bench (``test_mode_window``, ``test_mode_flags``)
   * - Windows aligned to 64 codes saturate for ever on a DC input at an edge code.
     - serious
     - Window centred on the prediction, k = round((p - 512)/32); TM=10 keeps the 16 aligned windows.
     - ``ripple`` bench (predictive DC input, ``pred_count``); logic bench with DC inputs at every edge code and
       the model's ECG record (pending)
   * - The bridge tolerance eats the SNDR margin.
     - serious
     - Bridge sized from the LSB node's own parasitics; re-sized once from the first extraction.
     - ``dac_settle`` prints the LSB-array weight error; ``model_sndr`` on the extracted array (pending)
   * - The benches did not fit the CPU budget.
     - serious
     - CPU table in the plan; testmode at 2 MS/s; ripple references its own clean conversions.
     - conversion cost and CI wall time in ``doc/design_notes.rst``
   * - The node between bridge and LSB sub-array had no DC path.
     - serious
     - A second switch on each LSB node (now to VREF, second review, case 1).
     - every whole-circuit bench starts from an operating point; ``testmode`` prints the raw offset
   * - A conversion cut by the next CLKS edge took its sample with no track time.
     - serious
     - The late conversion is abandoned with no output and the switches track to the following edge.
     - logic bench with a shortened CLKS period (pending)
   * - Predictor state crossed test-mode changes.
     - serious
     - Re-seed on every entry to TM=00; predictor and saturation count frozen in TM=10.
     - logic bench mode-change sequence (pending)
   * - Switches closing before the drivers return kick a plate above VDDD.
     - minor
     - Drivers return to VREF first, one long settle, then the switches close.
     - ``ramp`` prints ``top_plate_max_v``
   * - The energy figure needs the comparator on its own supply.
     - minor
     - VDDA feeds the comparator alone.
     - ``energy`` bench
   * - VALID defined on a changed DOUT never pulses on a flat input.
     - minor
     - VALID rises at every update and falls at the next CLKS rising edge.
     - every whole-circuit bench reads VALID before each edge (``missing_codes``); logic bench (pending)
   * - kT/C and SNDR margin figures were optimistic.
     - minor
     - Budget corrected to 0.23 mV at ff_hot and a 2 to 3 dB margin.
     - ``model_sndr`` at ff_hot (pending)
   * - The record's baseline decides its own fallback count.
     - minor
     - Baseline within 12 codes of 416, decay under 30 codes.
     - ``record`` writes the mode of each sample to ``record_samples.csv``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Switching the whole LSB sub-array lowers its node by 31/33 VREF, so an LSB node sampled at the input
       goes to -0.6 V (record sample 9) and leaks the held charge.
     - serious
     - The LSB nodes track VREF, not the input. The MSB node still holds the input and the transfer is
       unchanged, since only the LSB node's starting point moves.
     - ``record`` and ``ramp`` print ``lsb_node_min_v``
   * - The deciding common mode differs by about 0.47 V between predictive and conventional searches, so an
       untrimmed offset that moves with common mode splits the two modes.
     - serious
     - Comparator noise is estimated at 0, 0.25 and 0.5 V common mode and the worst is judged. The model will
       take offset and noise at the three common modes for each corner and seed and interpolate them.
     - ``comp_noise``; model (pending)
   * - Prediction was switched off for abs(k) > 9, so a baseline at code 850 was never predicted.
     - serious
     - Ordinary decisions first, then the rest of the MSBs preset at once: one decision for abs(k) up to 9, two
       for 10 to 13, three for 14 and 15; k clamped to 15; any disagreement is a saturation.
     - ``overrange`` (code 800 is predicted); logic bench (pending)
   * - Top-plate parasitics scale the DAC and not the input, so the converter clips inside its full scale and
       the old ramp within 0.9 FS hid it.
     - serious
     - The weight-32 bottom plates sample the input during track and return to VREF after, which scales the
       input by about 15/16. The ramp spans codes 16 to 1008.
     - ``ramp`` prints its lowest and highest code
