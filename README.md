# mamoru-sar

A 10-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2 for wearable ECG and biopotential sensors. An
alpha-beta predictor in the SAR logic presets the four MSB capacitors before each search, so that a sample near
its prediction is resolved with six LSB decisions instead of ten. A sample that falls outside the 64-code window
is reconverted conventionally within the same period, and two such misses in a row hand over to four
conventional conversions before the predictor is seeded again.

```
           VINP  VINN                       VREF                      VDDA
             |     |                          |                         |
        +----+-----+---------+       +--------+---------+        +------+------+
        | sar_sw (top plate, |       | sar_dac          |  TOPP  | sar_comp    |
        | LSB node, w64 cap) |------>| 2 x sar_cdac     |------->| double tail |
        +--------------------+       | 18 drivers       |  TOPN  +------+------+
                 ^ trk               +--------^---------+               | OUTP/OUTN
                 |                            | DP/DN[8:0], ENS         v
        +--------+----------------------------+---------+  RDY  +-------------+
        | sar_logic (SystemVerilog, d_cosim + Verilator)|<------| sar_clkgen  |
        | SAR sequencing, alpha-beta predictor, modes   |------>| ready detect|
        +---------------------^-------------------------+ trk,  | settle delay|
            CLKS RST_N TM ALPHA MSB_IN        DOUT VALID  LONG  +-------------+
                                              SATH SATL PRED FORCED
```

Every signal between the logic and the analog cells passes a kit standard cell (sg13g2_stdcell) on VDDD, as do
CLKS and RST_N. The test-mode, window, gain and output pins meet the logic's bridges directly.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit bc69ce7, which ended in
`SIGNOFF PASS` for `signoff/dac.toml` and `SIGNOFF OPEN` for `signoff/adc.toml`, whose one failed row,
logic_power, stands in `signoff/pending`. Transistor figures simulate the extracted
capacitor array in every converter bench, with the other analog cells from their schematics and the logic
through d_cosim. Model figures come from the real-number model fitted by block runs in the same bench, at the
same corner and seed. tt is 1.2 V and 27 C, ss_cold 1.08 V and -20 C, ff_hot 1.32 V and 85 C. The datasheet,
`doc/datasheet.rst`, carries the same figures.

| row | limit | tt | ss_cold | ff_hot | source, bench |
|---|---|---|---|---|---|
| conversion_typical: code error of the full-scale ramp after best-fit offset and gain | at most 2 LSB at tt | 0.54 LSB | | | transistors, ramp |
| conversion | at most 3 LSB | 0.54 LSB | 0.94 LSB | 0.49 LSB | transistors, ramp |
| codes reached by the ramp from 16 to 1008 | (printed) | 34 to 989 | 37 to 987 | 30 to 994 | transistors, ramp |
| record_error_typical: code error of the 24-sample record | at most 2 LSB at tt | 0.53 LSB | | | transistors, record |
| record_error | at most 3 LSB | 0.53 LSB | 1.07 LSB | 0.60 LSB | transistors, record |
| fallback_taken: forced episodes in the record | at least 1 | 1 | 1 | 1 | transistors, record |
| fallback_recovered: predictive mode resumed after it | at least 1 | 1 | 1 | 1 | transistors, record |
| predictive codes in the record (of 24) | (printed) | 17 | 17 | 17 | transistors, record |
| power over the record (VDDA, VDDD and VREF) | at most 25 uW at tt | 7.04 uW | 5.75 uW | 10.10 uW | transistors, record |
| logic_power (project row): routed logic on VDDD, predictive, 1 MS/s | at most 15 uW at tt | 34.5 uW (missed, pending) | | | routed logic, logic_flow (gate-level activity) |
| macro power: analog cells and reference plus logic | (printed) | 41.6 uW | | | record plus logic_flow |
| supply_ripple: code shift under supply ripple | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | transistors, ripple |
| test_mode_window: TM=10 code error against the TM=01 fit | at most 3 LSB at tt | 1 LSB | | | transistors, testmode |
| test_mode_flags: TM=10 conversions with SATH or SATL wrong (missing above or below the window, or set at its centre) | 0 at tt | 0 | | | transistors, testmode |
| comparator_noise: worst of 0, 0.25 and 0.5 V common mode | at most 0.6 mV rms | 0.41 mV | 0.32 mV | 0.48 mV | schematic, comp_noise (.noise estimate) |
| model_sndr: -1 dBFS sine, ten mismatch seeds | at least 54 dB | 56.64 dB | 56.91 dB | 55.54 dB | model, model_sndr |
| model_agreement: model against transistors, code error of each record sample | at most 1 LSB at tt | 0.83 LSB | | | model and transistors, model_agree |
| prediction_hits: predictions inside the window, synthetic ECG (stretch) | at least 90 % at tt | 99.9997 % | | | model, model_ecg |
| energy_ratio: predictive against conventional energy (stretch) | at most 0.8 at tt | 0.848 (missed; stretch, gates nothing) | | | transistors, energy |
| logic_bench: failed checks of the logic's testbench | 0 | 0 | | | ideal model, logic_bench |
| logic_reset: unknown outputs after reset | 0 | 0 | | | Icarus, logic_reset |
| flow_violations: routing DRC and antenna | 0 | 0 | | | routed logic, logic_flow |
| flow_setup_slack, flow_hold_slack: worst of slow and fast, 5 % derate | at least 0 ns | 0.429 ns, 0.117 ns | | | routed logic, logic_flow |
| comparator_offset_change (project row): worst of ten seeds over 0 to 0.55 V | at most 3 mV | 1.72 mV | 1.72 mV | 1.97 mV | schematic, comp_offset |
| overrange (project row): far-off predictions against TM=01 codes | at most 3 LSB | 0 LSB | 0 LSB | 0 LSB | transistors, overrange |
| range_ends (project row): predictive codes near nominal codes 12 and 1010 | at most 1 LSB | 0.09 LSB | 0.73 LSB | 0.76 LSB | transistors, ends |
| full_scale (project row): codes left at +-1.0 V, TM=01 | at least 1 | 18 | 21 | 14 | transistors, fullscale |
| powerup_current (project row): peak pin current while powering up in the allowed order, over its peak in conversion | at most 1 | 0.370 | 0.492 | 0.262 | transistors, powerup |
| reference_impedance (project row): code shift with VREF through 50 Ohm and a 1.5 nH bond wire | at most 1 LSB | 0 LSB | 1 LSB | 0 LSB | transistors, reference |
| hold_isolation (project row): leakage change of the off switch with its input | at most 0.7 nA | 0.0005 nA | 0.00003 nA | 0.0063 nA | schematic, sw_ron |
| lsb_node (project row): lowest LSB node voltage over the record | at least 0 V | 0.095 V | 0.094 V | 0.096 V | transistors, record |
| dac_transfer (`signoff/dac.toml`): array step error after best-fit offset and gain | at most 3 LSB | 0.24 LSB | 0.23 LSB | 0.26 LSB | extracted array, dac_transfer |
| lsb_array_weight (`signoff/dac.toml`) | within 1.5 % | +0.41 % | +0.94 % | -0.38 % | extracted array, dac_transfer |
| top_plate_share (`signoff/dac.toml`) | at most 4 % | 2.80 % | 2.59 % | 3.05 % | extracted array, dac_transfer |
| array_sine_error (`signoff/dac.toml`, project row): worst of ten seeds | at most 0.23 LSB rms | 0.202 | 0.200 | 0.222 | extracted array, dac_transfer |

The record rows judge the record whose 24 nominal codes the datasheet lists in the caption of its record figure (`tests/cases/record.txt`).

The drawn array alone (`signoff/dac.toml`, extracted, same run) signs off with SIGNOFF PASS, DRC and LVS clean. All five planted
faults are caught: the comparator pair (comparator_noise), an undersized integrating capacitor in the
comparator (model_sndr), the bridge drawn 0.3 um short (model_sndr), a preset mask one bit short
(logic_bench) and a miswired unit (LVS of the array).

The macro must be powered up with VDDD first, or with VDDD and VDDA together, before VREF and the inputs. With
VDDD at 0 V, VREF at 1.0 V draws 1.1 to 3.0 mA over the corners, which leaves through VDDD by the sampling
switches' wells (datasheet,
Power-up and Absolute maximum ratings).

The sign-off's simulations took about 252 CPU-minutes and the whole CI run 46 minutes on eight cores in the
CI run of commit 60c3e6f, above the aims of 150 CPU-minutes and 30 minutes; a record conversion costs 23.5 s of
one thread at tt against 15 s. This stands in `signoff/pending` (simulation_cost), as do the logic_power row
and the energy_ratio stretch row.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Verilator, Icarus Verilog, Magic, Netgen,
OpenROAD and yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (the logic flow), Tcl, Python 3 with pip and the klayout module (`$PYTHON_EXE`), and the `signoff` tool, which judges the configurations in `signoff/adc.toml` (the converter) and
`signoff/dac.toml` (the drawn capacitor array) against the locked limits of the specification. Only a last line of `SIGNOFF PASS` from `signoff` means signed off;
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

The two commands below do all the set-up. On their first run they install the Python packages of
`requirements.txt` with pip (numpy, pytest, matplotlib and klayout), and again only when that file changes.

Convert the 24-sample ECG-like record at tt and print the code, mode and flags of each sample:

    make record

Run the tests and the whole sign-off, as CI does:

    make test

`make record` takes about 10 minutes on one core, since the record is a single ngspice run (520 s of
analysis at tt on commit c8c7898, 555 s with the sampling switch of commit 87c905f). `make test` took 46 minutes on eight cores in the CI run of commit 60c3e6f.

While a simulation runs, ngspice writes its log to `run.log` in the run's own folder under the `--out` folder
of `signoff sim` (for `make record`, `build/signoff/adc.sim.record/spec/record/tt/run.log`, which it prints
before it starts). In batch mode ngspice writes the operating point there at the start and the rest of the
log when the transient ends, so a running transient shows as a growing CPU time of its `ngspice` process.

`make all` generates the cell netlists from the xschem schematics, compiles the logic for d_cosim and types out
the bench stimuli from `tests/cases/`.

`make model-smoke` converts a few DC inputs with the real-number model and its ideal parameters in Icarus, and
`make model-sndr` fits the model and runs its SNDR bench at the three corners over three seeds each
(`doc/model.rst`).

`make clkgen-schematic` writes `cells/sar_clkgen.sch` again from `scripts/sar_clkgen_sch.tcl` after the script
is edited.

Three sweeps run outside CI, each with `JOBS` ngspice runs at once (default: the core count), and fail when a
run stops or misses a row. `make clkgen-sweep` runs the clock generator under the whole-circuit options at
80 supplies over the three corners and writes `build/signoff/clkgen_sweep/summary.txt`. `make crossings` runs
the block benches at the process, supply, temperature and passive crossings of `sweeps/crossings.toml`,
VDDA and VDDD split to opposite ends of their range among them, and writes
`build/signoff/crossings/crossings.md`. `make mismatch` runs the record at tt without mismatch and over five
fixed mismatch seeds and writes `build/signoff/mismatch/mismatch.md`. With `JOBS=2` on the circuits of commit 5b6c4e0 they
took 7.5, 6.3 and 27 minutes (15, 12.5 and 54 CPU-minutes) in that order, and the crossings fail on the
switch's first-cut 10 kOhm target (`doc/design_notes.rst`).

`make logic-bench` runs the self-checking bench of the SAR and predictor logic around the ideal model in Icarus
and prints `failures = N`. `make logic-reset` starts the logic from unknown state, resets it and prints
`unknown_outputs = N`. Both finish within about a second of CPU time and are the command benches `logic_bench` and
`logic_reset` of `signoff/adc.toml`.

`make logic-compare` runs the logic against that of commit 5b6c4e0, before its clock gates, over 12,000
samples of the model in every mode, with early CLKS edges and resets, and prints the mismatches of codes and
flags (0 on commit 7139d3d).

`make vref-search` bisects the reference's source resistance for the largest one that keeps the record within
its 2 LSB at tt, each point a whole record (met at 4.3 kOhm and missed at 5.0 kOhm on commit 24c8d07, about 55
CPU-minutes on two cores).

`make flow` runs the stock OpenROAD flow of the logic under `build/flow`, times the routed design at the slow
and fast corners, measures its power from a gate-level run of the routed netlist with its delays, and prints
the figures of the `logic_flow` bench. It takes about six minutes on two threads.

`make datasheet-plots` draws the datasheet's plots (`doc/record.png`, `doc/model_spectrum.png`,
`doc/comp_noise.png`) from the last whole sign-off run of `signoff/adc.toml`, with matplotlib;
`doc/sar_dac.png` comes from `scripts/layout_png.py`.

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | in | differential input about a common mode of VREF/2 (0.5 V), each pin within 0 to 1.0 V, 2 Vpp differential full scale. |
| VREF | in | 1.0 V reference for the bottom-plate drivers, with 15 pF of on-chip MIM decoupling |
| VDDA | supply | comparator alone, 1.08 to 1.32 V |
| VDDD | supply | clock generator, interface buffers, switch and driver control, and the synthesised logic, 1.08 to 1.32 V; up before VREF and the inputs |
| VSS | ground | |
| CLKS | in | sampling clock, the input is sampled on the rising edge |
| RST_N | in | asynchronous reset, active low |
| TM[1:0] | in | 00 predictive, 01 conventional, 10 window test, 11 conventional |
| MSB_IN[3:0] | in | window in TM=10 |
| ALPHA[2:0] | in | slope gain 2^-ALPHA |
| DOUT[9:0] | out | code, offset binary, 512 at zero differential input |
| VALID | out | rises when DOUT is updated, falls at the next CLKS rising edge. DOUT and the flags change on the edge that raises VALID, so capture them on VALID's falling edge (the next CLKS rising edge). |
| SATH, SATL | out | the LSB search ended all ones or all zeros |
| PRED | out | the code came from a predictive search inside its window |
| FORCED | out | the code came from one of the four forced conventional conversions |

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | xschem schematics and symbols of the analog cells |
| `spice/sar_adc.spice` | the top level, hand-written |
| `rtl/` | SAR and predictor logic, the d_cosim wrapper and the real-number model (`doc/model.rst`) |
| `benches/` | ngspice decks, and the model's testbench |
| `measure/` | Python measurements called after the decks, with their tests in `tests/` |
| `tests/logic/` | the logic testbench, the reset test, the comparison with the ungated logic and the gate-level power bench |
| `scripts/` | generators of regular schematics and of the bench stimuli, the clock generator's supply sweep, the model benches' driver and the logic flow |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | the configurations of the crossing, clock generator and reference source sweeps, outside the sign-off |
| `doc/` | design review, design notes and datasheet |
