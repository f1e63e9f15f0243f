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

Figures are from the schematic (transistors at the typical corner unless named) with estimated wire loads;
no layout exists yet. Each names the `signoff` bench that made it.

RESULTS_TABLE

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Verilator, Python 3
with numpy and pytest, and the `signoff` tool, which judges the configuration in `signoff/adc.toml` against
the locked limits of the specification. Only a last line of `SIGNOFF PASS` from `signoff` means signed off;
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

Convert the 24-sample ECG-like record at tt and print the code, mode and flags of each sample:

    make record

Run the tests and the whole sign-off, as CI does:

    make test

`make all` generates the cell netlists from the xschem schematics, compiles the logic for d_cosim and types out
the bench stimuli from `tests/cases/`.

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
| `scripts/` | generators of regular schematics and of the bench stimuli |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and datasheet |
