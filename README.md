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
        | LSB node, w32 cap) |------>| 2 x sar_cdac     |------->| double tail |
        +--------------------+       | 18 x sar_drv     |  TOPN  +------+------+
                 ^ trk               +--------^---------+               | OUTP/OUTN
                 |                            | DP/DN[8:0], EN32        v
        +--------+----------------------------+---------+  RDY  +-------------+
        | sar_logic (SystemVerilog, d_cosim + Verilator)|<------| sar_clkgen  |
        | SAR sequencing, alpha-beta predictor, modes   |------>| ready detect|
        +---------------------^-------------------------+ trk,  | settle delay|
            CLKS RST_N TM ALPHA MSB_IN        DOUT VALID  LONG  +-------------+
                                              SATH SATL PRED FORCED
```

Every signal between the logic and the analog cells, and between the logic and the pins, passes a kit
standard cell (sg13g2_stdcell) on VDDD.

## Results

Every figure below is from the schematic, with the kit's transistors and estimated wire loads; no layout
and no model exist yet. Each comes from one run of `signoff sim signoff/adc.toml BENCH --corner CORNER` on the
decks of this revision (BENCH is the bench named in the row); `make test` runs them all again. tt is 1.2 V and
27 C, ss_cold 1.08 V and -20 C, ff_hot 1.32 V and 85 C.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| conversion_typical: code error of the full-scale ramp after best-fit offset and gain | at most 2 LSB at tt | 0.90 LSB | | | ramp |
| conversion | at most 3 LSB | 0.90 LSB | 0.79 LSB | 0.71 LSB | ramp |
| codes reached by the ramp from 16 to 1008 | (printed) | 24 to 999 | 27 to 996 | 19 to 1004 | ramp |
| record_error_typical: code error of the 24-sample record | at most 2 LSB at tt | 0.50 LSB | | | record |
| record_error | at most 3 LSB | 0.50 LSB | 0.57 LSB | 0.74 LSB | record |
| fallback_taken: forced episodes in the record | at least 1 | 1 | 1 | 1 | record |
| fallback_recovered: predictive mode resumed after it | at least 1 | 1 | 1 | 1 | record |
| predictive codes in the record (of 24) | (printed) | 17 | 17 | 17 | record |
| power over the record | at most 25 uW at tt | 6.23 uW | 4.95 uW | 9.28 uW | record |
| supply_ripple: code shift under supply ripple | at most 1 LSB | 1 LSB | 0 LSB | 0 LSB | ripple |
| test_mode_window: TM=10 code error against the TM=01 fit | at most 3 LSB at tt | 3 LSB | | | testmode |
| test_mode_flags: wrong SATH, SATL, PRED or FORCED | 0 at tt | 0 | | | testmode |
| comparator_noise: worst of 0, 0.25 and 0.5 V common mode | at most 0.6 mV rms | 0.41 mV | 0.34 mV | 0.49 mV | comp_noise |
| energy_ratio: predictive against conventional energy (stretch) | at most 0.8 at tt | 0.857 (missed; stretch, gates nothing) | | | energy |
| overrange (project row): far-off predictions against TM=01 codes | at most 3 LSB | 0 LSB | 0 LSB | 1 LSB | overrange |
| lsb_node (project row): lowest LSB node voltage over the record | at least 0 V | 0.044 V | 0.048 V | 0.043 V | record |

The rows of the model, the logic bench and reset test and the logic flow have no bench yet; they stand in
`signoff/pending` with the parts still to be built.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Verilator, Magic, Netgen,
Tcl, Python 3 with numpy, pytest and the klayout module (`$PYTHON_EXE`), and the `signoff` tool, which judges the configurations in `signoff/adc.toml` (the converter) and
`signoff/dac.toml` (the drawn capacitor array) against the locked limits of the specification. Only a last line of `SIGNOFF PASS` from `signoff` means signed off;
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

Convert the 24-sample ECG-like record at tt and print the code, mode and flags of each sample:

    make record

Run the tests and the whole sign-off, as CI does:

    make test

`make all` generates the cell netlists from the xschem schematics, compiles the logic for d_cosim and types out
the bench stimuli from `tests/cases/`.

`make clkgen-schematic` writes `cells/sar_clkgen.sch` again from `scripts/sar_clkgen_sch.tcl` after the script
is edited. `make clkgen-sweep` runs the clock generator under the whole-circuit options at 80 supplies over the
three corners (outside CI, about 20 CPU-minutes) and writes
`build/signoff/clkgen_sweep/summary.txt`; it fails if any run stops.

## Pins

| pin | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to 1.0 V each, 2 Vpp differential full scale |
| VREF | in | 1.0 V reference for the bottom-plate drivers, with 15 pF of on-chip MIM decoupling |
| VDDA | supply | comparator alone, 1.08 to 1.32 V |
| VDDD | supply | clock generator, interface buffers, switch and driver control, 1.08 to 1.32 V |
| VSS | ground | |
| CLKS | in | sampling clock, the input is sampled on the rising edge |
| RST_N | in | asynchronous reset, active low |
| TM[1:0] | in | 00 predictive, 01 conventional, 10 window test, 11 conventional |
| MSB_IN[3:0] | in | window in TM=10 |
| ALPHA[2:0] | in | slope gain 2^-ALPHA |
| DOUT[9:0] | out | code, offset binary, 512 at zero differential input |
| VALID | out | rises when DOUT is updated, falls at the next CLKS rising edge |
| SATH, SATL | out | the LSB search ended all ones or all zeros |
| PRED | out | the code came from a predictive search inside its window |
| FORCED | out | the code came from one of the four forced conventional conversions |

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | xschem schematics and symbols of the analog cells |
| `spice/sar_adc.spice` | the top level, hand-written |
| `rtl/` | SAR and predictor logic, and the d_cosim wrapper |
| `benches/` | ngspice decks |
| `measure/` | Python measurements called after the decks, with their tests in `tests/` |
| `scripts/` | generators of regular schematics and of the bench stimuli, and the clock generator's supply sweep |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and datasheet |
