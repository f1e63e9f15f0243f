Real-number model
=================

``rtl/sar_model.sv`` models the converter around the very ``rtl/sar_logic.sv``. The sampling switches, the
two capacitor arrays and the comparator are real-number equations, and the clock generator is a timed loop
that clocks the logic with RDY. The model runs in Icarus (``iverilog -g2012``, versions 12 and 13) and in
Verilator (``--binary --timing --timescale 1ns/1ps``, the last because ``sar_logic`` has no timescale of its
own). Its pins are those of the macro, except that the analog input is the pair
of real ports ``vinp`` and ``vinn`` in volts.

Equations
---------

At the CLKS rising edge that starts a conversion (TRK falls) each top plate holds its input plus the hold
step of the sampling switch, and a Gaussian draw of ``ktc_mv`` rms when noise is on. The hold step is
interpolated linearly over the plate level between 0.05, 0.25, 0.5, 0.75 and 0.95 V, and held constant
outside. Each top plate then follows

.. math::

   V_P = V_{P,held} + ENS \cdot w_{P6} (V_{REF} - V_{P,held}) - V_{REF} \sum_{i=0}^{8} DP_i \, w_{Pi}

and the same for N with DN. The weight-64 bottom plates track the input and float until ENS rises at the
first RDY, when their drivers take them to VREF, or to ground if DP6 is set. Every other bottom plate starts
at VREF. A weight :math:`w_{Pi}` is the fall of TOPP against TOPN when bottom plate i of side P moves from VREF
to ground, in volts per volt of VREF, with every capacitance that the converter puts on the plate.

At each decision the comparator sets CMP when :math:`V_P - V_N` exceeds its offset plus, with noise on, a
Gaussian draw of its rms noise. Offset and noise are interpolated linearly over the deciding common mode
:math:`(V_P + V_N)/2` between 0, 0.25 and 0.5 V, and held constant outside. One splitmix64 generator with
Box-Muller draws serves both noise sources, so a seed gives the same draws in Icarus and Verilator.

The ideal set, ``tests/cases/model_ideal.txt``, uses :math:`w_i = 2^i/544` on both sides. That is a
512-unit binary array beside 32 units that never switch, so the weight-64 plates scale the input by exactly
15/16 and an ideal conversion gives floor(512 + 480 (VINP - VINN) / 1 V). Offset, noise, kT/C and the hold
steps are zero.

Timing
------

After the sampling edge the first decision follows after ``first_delay_ns``. At each decision CMP is set,
RDY rises ``rdy_lead_ns`` later and stays high for ``rdy_high_ns``, and then RDY falls and CMP returns to 0.
The next decision follows after ``short_settle_ns``, or ``long_settle_ns`` when LONG_SETTLE is high at the
fall of RDY. The loop stops while TRK is high. The values are typed from the ``clkgen`` bench at tt (CLKC
delays and the RDY lead of its comparator stand-in) plus the 1.39 ns decision delay of ``comp_tran`` at tt,
and every fitted set reuses them.

Parameters
----------

The file named by ``+model_params=FILE`` holds ``name value`` lines, and ``#`` starts a comment. It is read at
time 0. An unknown, repeated or missing name, a value that is not a number and a line with other than two
fields are fatal. ``+model_seed=N`` (default 1) seeds the noise and ``+model_noise=0|1`` (default 0) turns it
on.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Name
     - Unit
     - Source in a fitted set
   * - ``weight_p0`` to ``weight_p8``, ``weight_n0`` to ``weight_n8``
     - V/V
     - ``benches/model_dac.sp`` on the extracted sar_dac, loaded by the gain-setting capacitors, the sampling
       switches and the comparator's input device; differential step of each bit (``measure/model_dac.py``)
   * - ``vref_v``
     - V
     - the corner's ``vref``
   * - ``offset_cm0_mv``, ``offset_cm25_mv``, ``offset_cm50_mv``
     - mV
     - the ``comp_offset`` deck, bisection at 0, 0.25 and 0.5 V common mode
   * - ``noise_cm0_mv``, ``noise_cm25_mv``, ``noise_cm50_mv``
     - mV rms
     - ``benches/model_noise.sp``, an estimate from .noise as in ``comp_noise``, with the timing instance
       driven 1 mV past the offset just found
   * - ``hold_step_v05_mv``, ``hold_step_v25_mv``, ``hold_step_v50_mv``, ``hold_step_v75_mv``,
       ``hold_step_v95_mv``
     - mV
     - ``benches/model_hold.sp``, the step of each plate as the switches open at 0.05 to 0.95 V, beyond the
       lift of its weight-64 plate at ENS; P gives 0.05 and 0.25 V, N gives 0.75 and 0.95 V, both give 0.5 V
   * - ``ktc_mv``
     - mV rms
     - :math:`\sqrt{kT/C}` with C the charge of a 10 mV input step while the switches track (the smaller side)
       and T the corner's temperature
   * - ``first_delay_ns``, ``rdy_lead_ns``, ``rdy_high_ns``, ``short_settle_ns``, ``long_settle_ns``
     - ns
     - typed at tt: 13.60, 0.13, 3.01, 13.37 and 24.60

Observables
-----------

Testbenches read these hierarchically on the instance.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Name
     - Type
     - Content
   * - ``decisions``
     - int
     - RDY rising edges of the last finished conversion, latched when VALID rises (11 for a conventional one: ten decisions and the edge that stores the code)
   * - ``held_code``
     - real
     - held differential input after the input scaling, in LSB of the mean array step, plus 512; an ideal
       quantiser gives floor(held_code) clamped to 0..1023
   * - ``below_ground``
     - int
     - decisions so far at which either top plate was below 0 V; the first one also raises ``$error``
   * - ``top_p``, ``top_n``
     - real
     - top-plate voltages

Note that the comparison is strict, so an input exactly on a code edge converts to the code below, where
floor(held_code) gives the code above. The logic's asynchronous reset needs an edge, so a testbench must take
RST_N low after time 0.

Fitting benches
---------------

``model_sndr``, ``model_agree`` and ``model_ecg`` are command benches in ``signoff/adc.toml``. Because the
configuration gives sar_dac its layout, ``$SIGNOFF_NETLIST`` carries the array as extracted by Magic, and the
comparator, the switches and the clock generator from their schematics.
``scripts/model_bench.tcl`` writes each deck with the run's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``,
runs ngspice on one thread, gathers the printed figures into ``model_params.txt`` in the run folder, runs
``benches/model_tb.sv`` around the model and calls the measurement. A failed ngspice run, a missing figure,
an unresolved offset or noise figure and any model error end the bench with a non-zero status.

- ``model_sndr``: a -1 dBFS sine of 13 cycles in 4096 samples, coherently sampled, in TM=00 with ALPHA=2,
  noise on with the sample's seed. Sixteen samples of the same sine lead the record and are left out. SNDR is
  the power of the signal bin against every other bin except DC (``measure/model_sndr.py``).
- ``model_agree``: the 24-sample record of ``benches/record.sp`` on the transistors, and the model with noise
  off on the same input. The figure is the largest difference, sample by sample, of the code error after each
  one's own best-fit offset and gain (``measure/model_agree.py``).
- ``model_ecg``: 1.2 s at 1 MS/s of the dynamical ECG model of McSharry and others, "A dynamical model for
  generating synthetic electrocardiogram signals" (Section II, Table I), at 80 beats a minute, with a 0.3 Hz
  baseline wander of 40 codes and a pacing pulse of 250 codes (500 us, 10 us edges) 40 ms ahead of every R
  wave. It runs in Verilator, because the record holds 1.2 million conversions. A prediction is every
  conversion after the first that is not FORCED, and it hits when PRED is set (``measure/model_ecg.py``). The
  record is written to the run folder only.

Run one bench while designing, for example::

    signoff sim -j 3 signoff/adc.toml model_sndr --corner ff_hot --samples 3

``make model-smoke`` converts DC inputs in TM=01 and TM=00 with the ideal set in Icarus.

Results
-------

Figures from commit 9080521, with the extracted sar_dac and the comparator and switches from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ``model_sndr.sndr_db``, 10 seeds a corner
     - 56.01 to 57.15 dB
     - 57.00 to 58.46 dB
     - 55.38 to 56.42 dB
     - at least 54 dB
   * - ``model_agree.agreement_lsb``
     - 0.535 LSB
     -
     -
     - at most 1 LSB
   * - ``model_ecg.hit_rate_pct`` (stretch)
     - 99.9997 %
     -
     -
     - at least 90 %

In ``model_agree`` the transistors' code error is 0.47 LSB and the model's 0.52 LSB, and no code differs by
more than one. The planted fault ``tests/faults/dac_bridge_short.patch`` draws the bridge at 4.9 x 5.125 um,
and ``model_sndr`` then reads 52.0 to 54.2 dB over two seeds at the three corners, below 54 dB for at
least one seed at each.

Limitations
-----------

- Timing is typed at tt and not fitted at the corner. It only decides whether a conversion ends within its
  period, which no bench comes near.
- The weights are read with both plates near 0.95 V, so the voltage dependence of the junction capacitance
  on the plates is left out.
- kT/C is one estimate from the sampled capacitance. The noise sampled on the weight-64 bottom plates and on
  the LSB nodes is left out.
- The hold step is read with no conversion before it. Its dependence on the input's slope and on the
  source impedance is left out.
- Reference settling, hold droop and the comparator's kickback are not modelled. The transistor record is the
  check of all three (``model_agree``).
