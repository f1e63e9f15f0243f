mamoru-sar datasheet
====================

10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2, with an alpha-beta predictor that presets the
four MSB capacitors before each sample.

Design
------

The converter samples a differential input on the top plates of a split capacitor array and resolves it by
successive approximation with a double-tail dynamic comparator. An asynchronous clock generator strobes the
comparator, detects each decision and times the settle before the next one. The SAR and predictor logic
keeps an amplitude and a slope of the signal. Before each sample it predicts the next code, takes one free
decision on the held sample, and then switches the four MSB capacitors (weights 256, 128, 64 and 32 LSB) at
once to the 64-code window centred on the prediction. Six LSB decisions inside the window then give the code.
A slow biopotential signal stays inside its window from sample to sample, so a typical sample takes 7
decisions instead of 10.

The free decision confirms the sign of the prediction. A window 10 to 13 windows from mid-scale is confirmed
by one more ordinary decision, and windows 14 and 15 by two more, before the rest of the MSBs is switched,
so that no preset takes a top plate below ground. A disagreement counts as a saturation. A search that ends all
ones or all zeros is saturated: every driver returns to VREF and the same held sample is converted again,
conventionally, within the period. Two saturations in a row start four conventional conversions, after
which the predictor is seeded again from the last two codes.

::

           VINP  VINN                       VREF                      VDDA
             |     |                          |                         |
        +----+-----+---------+       +--------+---------+        +------+------+
        | sar_sw (top plate, |       | sar_dac          |  TOPP  | sar_comp    |
        | LSB node, w64 cap) |------>| 2 x sar_cdac     |------->| double tail |
        +--------------------+       | 18 drivers       |  TOPN  +------+------+
                 ^ TRK               +--------^---------+               | OUTP/OUTN
                 |                            | DP/DN[8:0], ENS         v
        +--------+----------------------------+---------+  RDY  +-------------+
        | sar_logic (SystemVerilog)                     |<------| sar_clkgen  |
        | SAR sequencing, alpha-beta predictor, modes   |------>| ready detect|
        +---------------------^-------------------------+ TRK,  | settle delay|
            CLKS RST_N TM ALPHA MSB_IN        DOUT VALID  LONG  +-------------+
                                              SATH SATL PRED FORCED

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Content
   * - sar_sw
     - CMOS transmission gates with a series NMOS pair whose middle node is held at VREF while off. Three per
       side: top plate to the input, LSB node to VREF, weight-64 bottom plates to the input.
   * - sar_dac
     - Both sar_cdac halves on cap_cmim (4.9 um units) with their 18 bottom-plate drivers, drawn
       common-centroid with a dummy ring. Each half is an MSB sub-array (256, 128, 64 and 32 LSB), a bridge
       capacitor and an LSB sub-array (16 to 1 LSB and a terminating unit).
   * - sar_comp
     - Double-tail dynamic comparator on VDDA, input pair 4u/0.26u in two fingers.
   * - sar_clkgen
     - Ready detect, strobe, and short and long settle delays made of NAND-stage lines on VDDD.
   * - sar_logic
     - Synthesised SystemVerilog: SAR sequencing, predictor, fallback and test modes.
   * - interface
     - A kit standard cell (sg13g2_stdcell) buffers every signal between the logic and the analog cells.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - in
     - Differential input about a common mode of VREF/2 (0.5 V), each pin within 0 to 1.0 V, 2 Vpp
       differential full scale.
   * - VREF
     - in
     - 1.0 V reference of the bottom-plate drivers, with 15 pF of on-chip MIM decoupling
   * - VDDA
     - supply
     - Comparator alone, 1.08 to 1.32 V
   * - VDDD
     - supply
     - Clock generator, interface buffers, switch and driver control, and the synthesised logic, 1.08 to 1.32 V
   * - VSS
     - ground
     -
   * - CLKS
     - in
     - Sampling clock, 1 MHz; the input is sampled on the rising edge
   * - RST_N
     - in
     - Asynchronous reset, active low
   * - TM[1:0]
     - in
     - Mode (table below)
   * - MSB_IN[3:0]
     - in
     - Window under test in TM=10
   * - ALPHA[2:0]
     - in
     - Slope gain of the predictor, 2^-ALPHA
   * - DOUT[9:0]
     - out
     - Code, offset binary, 512 at zero differential input
   * - VALID
     - out
     - Rises when DOUT is updated, falls at the next CLKS rising edge. DOUT and the flags change on the edge
       that raises VALID, so capture them on VALID's falling edge (the next CLKS rising edge).
   * - SATH, SATL
     - out
     - The LSB search ended all ones or all zeros
   * - PRED
     - out
     - The code came from a predictive search inside its window
   * - FORCED
     - out
     - The code came from one of the four forced conventional conversions

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - TM
     - Operation
   * - 00
     - Predictive. The first conversion after reset, and after every entry to TM=00, is conventional and
       seeds the amplitude with its code and the slope with zero.
   * - 01, 11
     - Conventional: ten decisions a sample. The predictor follows the codes.
   * - 10
     - Window test. The four MSB capacitors are preset to window k = 2 MSB_IN - 15 at once, the six-bit search
       runs alone, and DOUT returns {MSB_IN, raw LSB code} with SATH and SATL. The predictor and the
       saturation count are frozen.

The slope is a signed number with 8 fraction bits, saturating at +-127 codes a sample, and is updated by
2^-ALPHA of the prediction error after each code.

Timing
------

The input is sampled on the rising edge of CLKS, when the sampling switches open. The clock generator then
strobes the comparator, and each decision is followed by a short settle, or by a long one after a preset or
a return of the drivers to VREF. After the last decision every driver returns to VREF for a long settle, and
the next RDY edge stores DOUT and the flags, raises VALID, updates the predictor and ends the conversion
(TRK rises). The switches then track the input until the next CLKS edge. A conversion that has not ended at
the next CLKS rising edge is abandoned: no code is output for it, the predictor is left unchanged and the
switches track through to the following edge, so that one more sample is skipped.

.. list-table:: Clock generator delays (``clkgen`` bench, schematic, commit 109f986)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Delay (ns)
     - tt
     - ss_cold
     - ff_hot
   * - First strobe after the sampling edge
     - 12.2
     - 15.5
     - 12.1
   * - Short settle, RDY fall to the next strobe
     - 12.0
     - 15.1
     - 12.0
   * - Long settle, RDY fall to the next strobe
     - 23.2
     - 28.6
     - 23.8
   * - RDY high
     - 3.02
     - 4.22
     - 2.75
   * - Short RDY cycle, RDY rise to the next strobe
     - 15.0
     - 19.3
     - 14.7
   * - cmp ahead of RDY at the logic side of the buffers
     - 0.149
     - 0.247
     - 0.103
   * - cmp held after RDY rises, to the comparator reset
     - 2.53
     - 3.39
     - 2.41

.. list-table:: Decisions a conversion
   :header-rows: 1
   :widths: 60 40

   * - Conversion
     - Decisions
   * - predictive, window 0
     - 6
   * - predictive, window up to 9 from mid-scale
     - 7
   * - predictive, windows 10 to 13
     - 8
   * - predictive, windows 14 and 15
     - 9
   * - conventional (TM=01, 11, forced)
     - 10
   * - test mode (TM=10)
     - 7
   * - saturated, then reconverted
     - up to 19

Each conversion takes one more RDY edge, after the final long settle, which stores the code. The longest
conversion at ss_cold, estimated from the delays above and the comparator's 3.8 ns decision at 1 mV, takes
about 500 ns, which leaves at least 500 ns of the 1 us period for tracking.

Absolute maximum ratings
------------------------

VREF, the inputs and the logic pins must never rise more than 0.3 V above VDDD, including while the supplies
ramp. The sampling switches have their PMOS in VDDD n-wells, with p+ diffusions on VREF, the inputs and the
plates, and with VDDD off the weight-64 drivers and the switch PMOS also conduct from VREF to the inputs
(see Power-up). The last column gives the current that flows when VDDD is held at 0 V with VREF at 1.0 V
through 50 Ohm and the inputs through 1 kOhm, the worst of tt, ss_cold and ff_hot and of VDDA off or on
(``powerup`` bench, CI run of commit bc69ce7, extracted array and the other cells from their schematics). A positive
current flows into the pin.

.. list-table::
   :header-rows: 1
   :widths: 20 18 34 28

   * - Pin
     - Against VSS
     - Against the supplies
     - With VDDD at 0 V
   * - VDDA
     - -0.3 to 1.32 V
     - Either order with VDDD
     - under 0.1 uA
   * - VDDD
     - -0.3 to 1.32 V
     -
     - -3.35 mA (ff_hot, inputs at 1.0 V)
   * - VREF
     - -0.3 to 1.32 V
     - At most VDDD + 0.3 V
     - +2.96 mA (ff_hot), VREF falls to 0.85 V
   * - VINP, VINN
     - -0.3 to 1.32 V
     - At most VDDD + 0.3 V and at most VREF + 0.3 V
     - -0.16 mA at 0 V, +0.22 mA at 1.0 V (ff_hot)
   * - CLKS, RST_N, TM, MSB_IN, ALPHA
     - -0.3 to 1.32 V
     - At most VDDD + 0.3 V
     - held at 0 V, not simulated otherwise
   * - DOUT, VALID, SATH, SATL, PRED, FORCED
     - outputs, not to be driven
     -
     -

The upper limit of 1.32 V is the top of the supply range, because nothing was simulated above it. The 0.3 V
margins lie below the onset of the p+ to n-well junctions, where a pin ramped slowly with VDDD at 0 V first
draws 10 uA. That onset is 0.76 V above VDDD for VREF and 0.78 V for the inputs at tt, 0.83 and 0.85 V at
ss_cold, and 0.65 and 0.68 V at ff_hot. The input bound against VREF applies while the switches track,
because the weight-64 bottom plates then join the inputs to the drain of a driver PMOS in a VREF well.

Electrical characteristics
--------------------------

tt is 1.2 V and 27 C, ss_cold 1.08 V and -20 C, ff_hot 1.32 V and 85 C, each with VREF at 1.0 V and the
inputs at 0.5 V common mode. The converter is characterised at 0.5 V common mode only. At 0.75 V,
conversions at ss_cold do not finish within the period and codes are lost, and at 0.25 V the top plates
fall below ground during conversion. Every figure comes from the sign-off run of ``.ci/run`` on a clean
clone of commit bc69ce7. Transistor figures
simulate the extracted capacitor array with the other analog cells from their schematics; the logic runs
in ngspice through d_cosim, with the RDY and cmp bridges carrying the routed logic's slow-corner delays.
Code error is the largest residual after the best-fit offset and gain. The plots below are drawn from that run
by ``scripts/datasheet_plots.py`` (``make datasheet-plots``), and the layout plot by ``scripts/layout_png.py``.

.. list-table::
   :header-rows: 1
   :widths: 36 14 11 11 11 17

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Code error, full-scale ramp, TM=01
     - 2 LSB at tt, 3 LSB
     - 0.54
     - 0.94
     - 0.49
     - transistors, ``ramp``
   * - Codes reached by the ramp over nominal codes 16 to 1008
     - printed
     - 34 to 989
     - 37 to 987
     - 30 to 994
     - transistors, ``ramp``
   * - Gain of the ramp against nominal codes
     - printed
     - 0.963
     - 0.957
     - 0.971
     - transistors, ``ramp``
   * - Code error, 24-sample record, TM=00
     - 2 LSB at tt, 3 LSB
     - 0.53
     - 1.07
     - 0.60
     - transistors, ``record``
   * - Fallback taken and recovered on the record
     - at least 1 each
     - 1, 1
     - 1, 1
     - 1, 1
     - transistors, ``record``
   * - Predictive codes on the record (of 24)
     - printed
     - 17
     - 17
     - 17
     - transistors, ``record``
   * - Power, VDDA + VDDD + VREF, 1 MS/s, TM=00 (uW)
     - 25 at tt
     - 7.04
     - 5.75
     - 10.10
     - transistors, ``record``
   * - Code shift under 50 mVpp supply ripple, 16 conversions (LSB)
     - 1
     - 0
     - 0
     - 0
     - transistors, ``ripple``
   * - TM=10 LSB code at the window centres, distance from 32 (LSB)
     - 3 at tt
     - 1
     -
     -
     - transistors, ``testmode``
   * - TM=10 flag errors
     - 0 at tt
     - 0
     -
     -
     - transistors, ``testmode``
   * - Codes left at -1.0 V and +1.0 V, TM=01
     - at least 1
     - 18
     - 21
     - 14
     - transistors, ``fullscale``
   * - Far-off predictions against TM=01 codes (LSB)
     - 3
     - 0
     - 0
     - 0
     - transistors, ``overrange``
   * - Predictive codes near codes 12 and 1010 (LSB)
     - 1
     - 0.09
     - 0.73
     - 0.76
     - transistors, ``ends``
   * - Lowest LSB node voltage over the record (V)
     - at least 0
     - 0.095
     - 0.094
     - 0.096
     - transistors, ``record``
   * - Comparator input-referred noise, worst of 0, 0.25, 0.5 V common mode (mV rms)
     - 0.6
     - 0.41
     - 0.32
     - 0.48
     - schematic, ``comp_noise``, estimate from .noise
   * - Comparator offset change over 0 to 0.55 V common mode, worst of ten seeds (mV)
     - 3
     - 1.72
     - 1.72
     - 1.97
     - schematic, ``comp_offset``
   * - Leakage change of the off sampling switch with its input (nA)
     - 0.7
     - 0.0005
     - 0.00003
     - 0.0063
     - schematic, ``sw_ron``
   * - Array transfer error, dac.toml (LSB)
     - 3
     - 0.24
     - 0.23
     - 0.26
     - extracted array, ``dac_transfer``
   * - LSB-array weight error, dac.toml (%)
     - 1.5
     - +0.41
     - +0.94
     - -0.38
     - extracted array, ``dac_transfer``
   * - Top-plate parasitic share, dac.toml (%)
     - 4
     - 2.80
     - 2.59
     - 3.05
     - extracted array, ``dac_transfer``
   * - Sine error rebuilt from the array's steps under mismatch, worst of ten seeds, dac.toml (LSB rms)
     - 0.23
     - 0.202
     - 0.200
     - 0.222
     - extracted array, ``dac_transfer``
   * - SNDR, -1 dBFS sine, worst of ten mismatch seeds (dB)
     - at least 54
     - 56.64
     - 56.91
     - 55.54
     - model, ``model_sndr``
   * - Model against transistors, record code error (LSB)
     - 1 at tt
     - 0.83
     -
     -
     - model and transistors, ``model_agree``

Power and energy
----------------

The converter draws 7.04 uW at tt over the 24-sample record in predictive mode (``record`` bench), within the
specification's 25 uW for the analog supplies and the reference. The table splits the energy of a sample by
supply. VDDA feeds the comparator alone and VREF the array through its drivers. VDDD feeds the clock
generator, the interface buffers and the switch control. The clock generator's part of it is an estimate
from its own bench (243 fJ a short strobe and 366 fJ a long one at tt, schematic, commit 109f986), times the
9.5 strobes a sample of the record, of which about two are long.

The synthesised logic on VDDD draws 34.5 uW at tt in predictive mode and 42.9 uW in conventional mode at
1 MS/s (``logic_flow`` bench, routed and extracted logic at the typical Liberty, activity from a gate-level
run of 2,000 synthetic ECG samples with the routed delays, commit b4beb28). Its conversion registers sit
behind five kit clock gates, so each sees RDY only when it can change. d_cosim draws no current, so the
converter benches leave the logic out and the two figures add up.

.. list-table:: Power at 1 MS/s, tt, predictive mode
   :header-rows: 1
   :widths: 40 16 44

   * - Part
     - Power (uW)
     - Source
   * - Analog cells and reference (VDDA, VDDD, VREF)
     - 7.04
     - transistors, ``record`` bench, 24-sample record
   * - Logic (VDDD)
     - 34.5
     - routed logic, ``logic_flow`` bench, gate-level activity
   * - Macro
     - 41.6
     - sum of the two

The specification bounds the first part alone (25 uW). The project's own row for the logic (``logic_power``,
15 uW) is missed and stands in ``signoff/pending`` with the attempts and the floor of this design, about
18 uW (design notes, Logic power).

.. list-table:: Energy of a conversion at tt, 24-sample record (``energy`` bench, extracted array, bc69ce7)
   :header-rows: 1
   :widths: 52 24 24

   * - Supply
     - Predictive (pJ)
     - Conventional (pJ)
   * - VDDA, comparator
     - 2.27
     - 2.83
   * - VREF, array and drivers
     - 1.77
     - 1.92
   * - VDDD, all
     - 3.00
     - 3.36
   * - VDDD, clock generator (estimate)
     - about 2.5
     -
   * - VDDD, interface and control (difference)
     - about 0.5
     -
   * - Array and comparator, ratio 0.848 (stretch bar 0.8, missed)
     - 4.03
     - 4.75

Model
-----

The real-number model (``rtl/sar_model.sv``, described in ``doc/model.rst``) runs the very logic with the
capacitor weights of the extracted array, the comparator's offset and noise at 0, 0.25 and 0.5 V common mode,
the sampling switches' hold steps and kT/C, each fitted by block simulations at the corner and mismatch seed
of the run. Its figures:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, -1 dBFS sine of 13 cycles in 4096 samples, TM=00, ALPHA=2, ten seeds (dB)
     - at least 54
     - 56.64 to 57.67
     - 56.91 to 58.64
     - 55.54 to 56.70
   * - Largest difference of the record's code error, model (noise off) against transistors (LSB)
     - 1 at tt
     - 0.83
     -
     -
   * - Predictions inside the window, synthetic ECG of 1.2 million samples (stretch, %)
     - at least 90
     - 99.9997
     -
     -

On the record the transistors read 0.53 LSB of code error and the model 0.54 LSB, and no code differs by more
than one. The ECG record follows the dynamical model of McSharry and others, "A dynamical model for
generating synthetic electrocardiogram signals" (Section II), with baseline wander and pacing pulses at full
rate. It spans codes 387 to 766 and takes 7.88 decisions a sample on average. The model's timing is the set
typed from the clock generator's bench at tt at every corner.

.. figure:: model_spectrum.png

   Spectrum of the worst model_sndr seed at ff_hot, a -1 dBFS sine of 13 cycles in 4096 samples in TM=00
   (model, fitted from the extracted array and the schematics of the comparator and switches, run of commit
   bc69ce7).

.. figure:: record.png

   Codes and errors after the best-fit line of the 24-sample record at the three corners (transistors,
   extracted array, run of commit bc69ce7). Sample 8 is a quarter-scale step, which saturates the
   prediction, takes the fallback and returns to predictive mode at sample 14. The record's nominal codes
   are 416, 419, 423, 421, 414, 410, 412, 417, 672, 670, 667, 664, 662, 659, 657, 655, 653, 651, 650, 648,
   647, 646, 645 and 644.

.. figure:: comp_noise.png

   Comparator input-referred noise against common mode, an estimate from .noise at the integration
   operating point (schematic, run of commit bc69ce7).

Logic
-----

The logic is synthesised and routed by the stock OpenROAD flow with sg13g2_stdcell (``logic_flow`` bench,
``scripts/logic_flow.tcl``) into 20,566 um2 of cells on a core of 33,443 um2 at 61 % utilization. Every
conversion register sits behind one of five kit clock gates (sg13g2_lgcp_1) on RDY, whose enable is decoded
from the state of the previous edge, so a register is clocked only where it can change. The comparator
decision selects, at each RDY edge, between the two outcomes that the logic has decoded from its registers
during the settle before. Because cmp leads RDY by only 0.10 to 0.25 ns, three delay cells ahead of the RDY
tree place the capture edge 2.42 ns after the RDY pin at the slow corner and 1.05 ns at the fast corner, inside
the time that the comparator holds its decision. The whole-circuit benches carry the slow-corner capture edge
and cmp arrival in their RDY and cmp bridges.

.. list-table:: Logic timing, routed and extracted, 5 % derate
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (ns)
     - Limit
     - Slow
     - Fast
   * - Worst setup slack
     - at least 0
     - 0.787
     - 0.429
   * - Worst hold slack
     - at least 0
     - 0.276
     - 0.117
   * - cmp setup against its own RDY edge
     - at least 0
     - 0.787
     - 0.429
   * - cmp hold against the comparator reset
     - at least 0
     - 0.276
     - 1.493
   * - Clock gate setup and hold slack
     - at least 0
     - 12.017, 0.788
     - 13.600, 0.326
   * - RDY to the driver pins, margin within the 12.0 ns short settle at ff_hot
     - at least 0
     - 8.691
     -

The slow corner is 1.08 V and 125 C, the fast one 1.32 V and -40 C. Routing DRC and antenna violations are
0. The self-checking testbench (``logic_bench``) runs the logic inside the model with the ideal parameter set
over 1704 samples in every mode, and checks every code against an ideal quantiser and every flag and decision
count against a reference predictor written apart from the logic: 0 failures. The reset test
(``logic_reset``) starts from unknown state and finds no unknown output after reset.

Test mode TM=10
---------------

Each of the 16 aligned windows is checked on its own preset. A window's LSB code at its centre input must
read 32 within the limit below, and the flags must be set above and below the window. Note that the window
centres depend on the converter's gain and offset, which are not trimmed, so the tester first measures them
with conventional conversions.

1. With CLKS running at 1 MHz and TM=01, pulse RST_N low and release it.
2. Apply four DC inputs at nominal codes 48, 304, 720 and 976 (differential input (code - 512) x 1.953 mV)
   and record one TM=01 code for each.
3. Fit a straight line, code = offset + gain x nominal code, to the four pairs in least squares.
4. For window w from 0 to 15, set MSB_IN = w and TM=10, and apply the input whose fitted code is 64 w + 32.
   Read DOUT[5:0]. Then apply the inputs whose fitted codes are 48 codes above and below, and read SATH and
   SATL.
5. Pass the window when DOUT[9:6] equals w, the LSB code at the centre lies within 32 +-1, SATH
   and SATL are both low at the centre, SATH is high above and SATL is high below.

The fit points near both ends carry the bow of the conventional transfer into the end windows, which a line
through codes 256 and 768 alone would extrapolate. The limit of the specification is 32 +-3 LSB. The
tester's limit is tightened by a guard band of 2 LSB, the comparator's largest offset change over
0 to 0.55 V common mode (3 mV, the bound held by the ``comparator_offset_change`` row, about 1.6 LSB
at the top plates), because a window decides at a different common mode from the conventional conversions
that found its centre. The outer flags need inputs beyond the full scale: SATH of window 15 and SATL of
window 0 need codes above 1023 and below 0, about +-1.06 V differential at tt, which is within 35 mV of each
pin's range. The ``testmode`` bench runs this procedure at tt (at 2 MS/s to save simulation time) and reads
an LSB code error of 1 LSB and 0 flag errors.

Stability and start-up
----------------------

No block contains a feedback amplifier or a self-biased bias circuit. The comparator and the clock
generator are dynamic and reset by their own strobe, and the drivers and switches are static CMOS, so no
stability or start-up analysis applies. The clock generator's supply sweep (``make clkgen-sweep``, 80 runs over
the three corners) found no run that stopped.

Reference
---------

VREF feeds the bottom-plate drivers alone. Its 15 pF of MIM capacitance delivers only the fast edge of each
driver step, which the bond wire's inductance would otherwise hold back, and the reference source restores
the charge before the next decision. Every figure of this datasheet is simulated with a 50 Ohm source, so the
reference must present at most 50 Ohm at the pin, plus a bond wire of up to 1.5 nH.

The ``reference`` bench converts two TM=10 windows in turn, window 15 at nominal code 1005 and window 0 at
nominal code 19, four conversions at 2 MS/s. Each presets all four MSB capacitors at once, which draws the
most charge from VREF. It compares the codes with VREF through 50 Ohm, 1.5 nH and 0.2 Ohm against the codes
with a 1 mOhm source (CI run of commit bc69ce7, extracted array, the other cells from their schematics).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code shift against the 1 mOhm source, limit 1 LSB
     - 0
     - 1
     - 0
   * - Largest VREF dip with 50 Ohm and 1.5 nH (mV)
     - 12.6
     - 10.9
     - 15.8
   * - Codes of windows 15 and 0, 1 mOhm source
     - 987, 37
     - 984, 39
     - 991, 33
   * - Codes of windows 15 and 0, 50 Ohm and 1.5 nH
     - 987, 37
     - 984, 40
     - 991, 33

The 24-sample record at tt stays within its 2 LSB after best-fit offset and gain up to a source resistance
of 4.3 kOhm and misses it at 5.0 kOhm (``make vref-search``, commit 24c8d07, table in
``doc/design_notes.rst``). The best fit removes the gain change that the droop causes, while the raw codes of
the windows above already move by 3 LSB at 1 kOhm (scratch copy of the reference deck at tt, same notes). A
source of at most 50 Ohm keeps them in place.

Power-up
--------

The macro has no power-on reset and no supply detector. Its pins must be raised in this order:

1. Raise VDDA and VDDD, in either order, to their operating range.
2. Raise VREF and both inputs. None may exceed VDDD + 0.3 V at any time.
3. Release RST_N, and then start CLKS. The first code is conventional and seeds the predictor.

Power-down reverses the order, so that VREF and the inputs never exceed VDDD + 0.3 V while VDDD falls (not
simulated). The logic pins may rise and fall with VDDD.

The ``powerup`` bench (CI run of commit bc69ce7) simulates this order: VDDA and VDDD rise over 100 ns, VREF and the
inputs (0.75 V and 0.25 V) over 200 to 400 ns, RST_N is released at 500 ns and CLKS starts at 1 us. Before the
first sampling edge no pin draws more than its peak in conversion, which is the ``powerup_current`` row.
With every pin up and RST_N released, the static currents before the first edge are below 0.3 uA on every
pin at every corner.

.. list-table:: Peak pin currents in the allowed order, during power-up / in conversion (uA)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Pin
     - tt
     - ss_cold
     - ff_hot
   * - VREF
     - 90 / 243
     - 100 / 203
     - 79 / 300
   * - VINP
     - 3.1 / 58
     - 2.9 / 51
     - 3.4 / 69
   * - VINN
     - 8.2 / 190
     - 11.1 / 159
     - 5.3 / 202
   * - VDDA
     - 2.2 / 228
     - 3.0 / 141
     - 1.7 / 369
   * - VDDD
     - 41 / 1078
     - 32 / 569
     - 84 / 1387
   * - Largest ratio, limit 1
     - 0.370
     - 0.492
     - 0.262

The VREF peak at power-up charges 16 to 20 pF at 5 V/us, so a faster VREF ramp draws proportionally more.

With VDDD off, VREF and the inputs forward-bias the p+ diffusions of the sampling switches in their VDDD
n-wells. Every kit buffer output is also at 0 V, so the weight-64 drivers and the switch PMOS conduct from
VREF through the weight-64 bottom plates to the inputs, and an input below VREF sinks that current. The same
bench holds VDDD at 0 V or leaves it floating through 10 MOhm, with VDDA off or on, VREF at 1.0 V through
50 Ohm and both inputs at 0, 0.5 and 1.0 V through 1 kOhm, and averages each current from 200 to 400 ns. VDDA
changes no figure by more than 0.03 mA, and the table gives the worst of both.

.. list-table:: Currents with VDDD off (forbidden order), positive into the pin
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VDDD at 0 V: VREF current (mA)
     - +1.77
     - +1.12
     - +2.96
   * - VDDD at 0 V: VREF pin (V)
     - 0.911
     - 0.944
     - 0.852
   * - VDDD at 0 V: VDDD current (mA)
     - -2.01
     - -1.29
     - -3.35
   * - VDDD at 0 V: each input at 0 V (uA)
     - -124
     - -57
     - -158
   * - VDDD at 0 V: each input at 1.0 V (uA)
     - +145
     - +99
     - +220
   * - VDDD floating: VDDD level (V)
     - 0.38 to 0.41
     - 0.29 to 0.31
     - 0.49 to 0.54
   * - VDDD floating: VREF current, inputs at 0 or 0.5 V (uA)
     - +71
     - +65
     - +69
   * - VDDD floating: each input at 0 or 0.5 V (uA)
     - -35
     - -33
     - -34

Layout
------

.. figure:: sar_dac.png

   sar_dac, the drawn capacitor array with its 18 drivers (118.2 x 124.0 um), from ``layout/sar_dac.tcl``.

The array passes DRC and LVS and is simulated from its extraction in every converter bench. The kit's rules
LU.b and the wide-metal spacing rules are also measured by the project's own script (``measure/kit_rules.py``).

Open items
----------

* The stretch row energy_ratio reads 0.848 against 0.8. The comparator saves 20 % (68.0 to 54.4 pJ) and the
  array 8 % (46.1 to 42.4 pJ), so the comparator gives most of the saving, and the bar needs another 5.5 pJ off
  the predictive record.
* The sign-off's simulations take about 252 CPU-minutes and the CI run 46 minutes on eight cores, against
  aims of 150 CPU-minutes and 30 minutes (``signoff/pending``, simulation_cost).
* The logic draws 34.5 uW in predictive mode against the project's 15 uW (``signoff/pending``, logic_power).
* The whole-circuit benches carry the slow-corner logic delays at every corner; the fast corner's earlier
  capture is not simulated on the transistors.
