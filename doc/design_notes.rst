Design notes
============

Each entry is a design failure met while building the converter, with its cause and the fix.

Logic in the simulator
----------------------

* **Output bits above 31 read wrong.** The first wrapper gave d_cosim one 37-bit output vector. The top five bits
  came back as copies of bits 4 to 0, because the shim that vlnggen compiles tests each output bit with a
  32-bit integer mask. The outputs are now two vectors of 21 and 15 bits. vlnggen lists them by storage size,
  and the Makefile compares its generated list with the order that the top level expects.
* **The compiled library had no name.** vlnggen names the library after its first ``.v`` argument, so
  ``sar_cosim.sv`` gave ``.so``. A two-line ``.v`` stub in the build folder includes the sources.
* **Prediction was off for codes above about 816.** With prediction allowed only for abs(k) <= 9, a baseline at
  code 850 was converted conventionally for ever. The logic now confirms a far window with one, two or three
  ordinary decisions before presetting the rest of the MSBs at once; an Icarus run with baselines at 850, 150
  and 980 shows 8, 7 and 9 decisions a sample after the first.

Clock generator
---------------

* **The whole circuit stalled at the detector trips.** The first clock generator timed its settles with a
  starved current source charging a MIM capacitor, and a strong-PMOS detector with positive feedback finished
  each ramp. Its own bench passed at every corner, but every whole-circuit run stopped with "timestep too
  small" where a ramp tripped its detector, at a different sample for each option set. The timers are now
  lines of NAND stages: a long NMOS pair discharges a MOS load for the delay, and the line input resets every
  stage at once. They have no positive feedback, and their delays move by a factor of 1.3 between ss_cold and
  ff_hot. The stops did not end with this change; see the next section.

* **Short settles shortened after the first one.** A weak pull-down cleared the short-settle ramp, which also
  timed the comparator reset. When RDY fell quickly the ramp was only partly cleared, and later short settles
  ran 6.4 ns against 10.3 ns for the first. The ramp now has a strong clear, and the reset delay has its own
  stage.
* **Delays spread by a factor of two over the corners.** A mid-supply inverter as the ramp detector gave
  ss_cold delays 2.0 to 2.1 times the ff_hot ones. A strong-PMOS, weak-NMOS detector trips near VDD less the
  PMOS threshold and follows the charging current, which brings the spread to about 1.2.
* **Idle current of 80 to 110 uA.** A feedback device on the reset stage was driven from a net that is high
  while GO is low and fought the detector. A series NMOS gated by GO removes the path.

Whole-circuit simulation
------------------------

* **Runs stopped with "timestep too small, cause unrecorded".** The decks first set ``xtrtol=7``, which
  gives the XSPICE circuit the truncation tolerance of a plain one (trtol 7) for speed. Record, ramp,
  ripple, overrange and testmode then stopped at a different sample for each option set. In each stop that
  was examined, an inverter of a settle line or the comparator latch had switched inside a single step of
  0.1 to 2.5 ns just before, and from there Newton failed at every smaller step down to the minimum. The
  clock generator alone, in its own bench with a standard-cell stand-in for the comparator and a largest
  step of 5 ns, reproduces it within 0.5 us. Over eight supplies from 1.14 to 1.28 V at tt (Gear, reltol
  1e-4) it stopped in 7 of 8 runs with trtol 7; in 7 of 8 with a largest step of 0.5 ns, 4 of 8 with 1 ns and
  none with 0.2 ns; trapezoidal integration stopped in 4 of 8, backward Euler in 0 or 1 of 8, and trtol 1 or
  2 in none. Looser tolerances, gmin, a shunt resistance or capacitance on every node, the KLU solver,
  longer Newton loops and linear or MIM loads in place of the MOS loads only moved the stop. A largest step
  of 0.2 ns still stopped the ramp at ss_cold (at 2.2 us, in the latch), and backward Euler was about four
  times slower and made ngspice abort with a double free at the ``reset`` of the testmode bench. The
  whole-circuit decks then left the truncation tolerance at ngspice's own value for circuits with XSPICE
  devices (trtol 1), with Gear, reltol 1e-4 and abstol 1e-10 A; that ramp then runs to its end at ss_cold.
  Each new bench or corner is still a fresh test of this set.
* **trtol 1 still stopped at ff_hot.** With trtol 1 the overrange bench stopped at 1.18 us and the ramp at
  8.2 us at ff_hot. The overrange stop came while the last inverter of the long settle line switched (its
  input at 0.68 V, its output rising through 0.1 V). Longer Newton loops (itl4 100) gave the very same stops. The clock
  generator bench reproduces it with a largest step of 5 ns: trtol 1 stopped in 4 of 16 supplies from 1.25 to
  1.40 V at ff_hot and in 1 of 16 from 1.00 V at ss_cold, and in none at tt; at ff_hot a largest step of
  0.5 ns stopped in 1 of 16 and 0.2 ns in none; trtol 0.5 stopped in none of 80 runs (16 at tt, 32 at
  ss_cold, 32 at ff_hot). The overrange bench at ff_hot then runs to its end in 564 s, against 746 s with a
  0.2 ns largest step and trtol 1, and gives the same code error (1 LSB). The whole-circuit decks use Gear,
  reltol 1e-4, abstol 1e-10 A and trtol 0.5.
* **A conversion costs about 50 s of one thread, not 20 s.** With these options one 1 us conversion period of
  the whole circuit costs 45 to 59 s on one thread at tt (ripple 952 s for 21 us, record 1216 s for 25 us,
  ramp 977 s for 17 us, overrange 586 s for 10 us; each a ``signoff sim`` run at tt, eight runs at once on
  the eight cores). What was done to shorten it: every deck saves only the pins, the supply currents and the
  four plate nodes; abstol is 1e-10 A in place of 1e-12 A; the largest step is the 5 ns print step, with no
  smaller tmax, since a 0.2 ns tmax made the overrange bench a third slower; the KLU solver was no faster
  (574 s against 564 s for overrange at ff_hot). The truncation tolerance cannot be loosened (previous item).
  No bench was cut: the ramp has 16 conversions, the record 24, the ripple bench 20, overrange 9, the energy
  bench the record twice and testmode 50 at 2 MS/s. The whole CI run (``.ci/run`` on a clean clone, eight
  simulations at once) took 4131 s and 4269 s in two runs, of which the sign-off took 4092 s and 4230 s, against the specification's aim of 30
  minutes: ``signoff`` starts the benches in the order of the specification's rows, so the energy bench,
  alone about 44 minutes, starts about 18 minutes in.
* **Operating points at ss_cold.** The ramp and overrange decks start with every supply at 0 V, so the plates
  and LSB nodes meet the rest of the circuit only through off switches. At ss_cold, where leakage is least,
  gmin and source stepping fail and ngspice's transient operating point takes over, which ``signoff`` notes.
  The first sample edge comes 0.7 us after the reset ends, and the figures start at that sample.

Comparator
----------

* **The latch fired too early.** The first latch had INT-gated PMOS pull-ups on its nodes and an NMOS tail. It
  fired about 0.1 V into integration, so the decision rested on the latch's own offset, and current flowed
  during integration. A weaker tail moved the firing point to VDD less the PMOS threshold, which drove the
  integration nodes to about 0.7 V at ff_hot and pushed the input pair into triode at 0 V common mode
  (0.82 mV rms). The latch is now precharged, with NMOS inputs gated by INTP and INTN, so it fires about one
  NMOS threshold up whatever the supply.
* **Noise at 0 V common mode, ff_hot.** The pair's source sits one gate-source voltage above the input, so the
  pair runs out of drain headroom. Tying its bulk to VDDA instead of its source raises the tail node, and noise
  fell from 0.565 to 0.486 mV. A 3 um pair gave 0.56 mV, too little margin, so the pair is 4 um.
* **Offset moved with common mode under mismatch.** With the latch inputs MLIP and MLIN at 2u/0.13u and the
  pair at 4u/0.13u, the worst of ten seeds changed its offset by 3.32, 3.52 and 3.46 mV over 0 to 0.55 V at tt,
  ss_cold and ff_hot, against the 3 mV that model_sndr allows. The latch inputs' threshold spread is divided
  by the first-stage gain, which grows as the starved tail moves the pair from strong inversion at 0 V towards
  weak inversion at 0.55 V, so their share of the offset shrinks with common mode. Growing them to 4u/0.3u
  alone brought the worst seeds to 1.41, 2.54 and 0.96 mV. A one-sigma sweep of each device's threshold,
  mobility, width and length at ss_cold then ranked what was left: the pair's 2 nm length spread at 0.13u
  (0.80 mV of change), whose threshold shift depends on the pair's drain-source voltage, then the latch
  inputs' threshold (0.37 mV) and the latch NMOS threshold (0.27 mV). The latch inputs are now 6u/0.4u, the
  pair 4u/0.26u and the latch NMOS 2u/0.26u. The sweep puts one sigma of the change at 0.83 mV, and the
  worst seeds read 1.72, 1.72 and 1.97 mV.
* **A longer pair alone did not help.** Doubling the pair's length first, with the latch untouched, gave
  3.73, 4.06 and 3.46 mV for the same seeds, because the latch inputs set the change. Only after they grew
  did the pair's length become the largest term.
* **The offset bench read a slow decision as offset.** The first version of ``comp_offset`` read the outputs
  7 ns into the strobe. At ss_cold and 0.55 V the tail sits at 1.05 V on a 1.08 V supply, and with 1 mV
  in the latch had only begun to split at that time, so near balance the read was arbitrary and a 4.7 mV
  offset appeared with no mismatch at all. The bench now reads 16 ns into a 20 ns strobe, since the clock generator holds the
  strobe until the ready detect fires. At ss_cold the decision at 1 mV takes 5.6 ns at 0.55 V against 3.8 ns
  at 0.5 V (``comp_tran --at cmhigh=0.55``).
* **Timestep stop in the offset bench.** With ngspice's default truncation tolerance, one of the 84
  decisions of seed 9 at ff_hot stopped with "timestep too small" as the latch fired. The bench runs with
  trtol 1, which costs about 2 s a run.
* **Noise bench traps.** Large chokes left in for the transient part made the ss_cold run take about three
  minutes; they are 1 nH for the transient and 1 MH for ``.noise``. A ``save`` list suppresses the ``.noise``
  output unless ``delete all`` runs first.

Comparator offset over common mode
----------------------------------

``comp_offset`` finds the input-referred offset of sar_comp at 0, 0.1, 0.25, 0.4, 0.5 and 0.55 V common
mode by bisection, one decision a trial from the reset state, with 1 kOhm and 590 fF on each input, the
strobe from a kit buffer and the converter's output loads. It prints each offset and the largest change.
A run costs 13 to 18 s of one thread (``rusage all``: about 29,000 time points and 84,000 transient
iterations over 84 decisions), so the row's 30 runs take about 8 CPU minutes.

The sizes that changed:

=========== ============ ===========
device      before       after
=========== ============ ===========
MINP, MINN  4u/0.13u x2  4u/0.26u x2
MLIP, MLIN  2u/0.13u     6u/0.4u x2
MLNP, MLNN  1u/0.13u     2u/0.26u
=========== ============ ===========

Figures from the schematic, ten seeds at each corner (``signoff sim signoff/adc.toml comp_offset``, then
``comp_noise comp_tran``, at commit c1d37c7). The offsets are those of the seed with the
largest change. The figures before come from the same deck and seeds on the old sizes, run outside signoff.

========================================== ================ ================ ================
figure                                     tt               ss_cold          ff_hot
========================================== ================ ================ ================
offset change, worst seed, before (mV)     3.32             3.52             3.46
offset change, worst seed, after (mV)      1.72             1.72             1.97
that seed's offset at 0 / 0.55 V (mV)      -1.71 / 0.01     -3.43 / -1.71    -5.85 / -3.88
offset at 0 V over the seeds (mV)          -3.7 to 6.0      -3.1 to 5.5      -5.9 to 7.2
comparator_noise before (mV rms)           0.41             0.34             0.49
comparator_noise after (mV rms)            0.41             0.32             0.48
decision at 1 mV, after (ns)               1.39             3.78             0.78
energy a decision, before / after (fJ)     175 / 297        138 / 223        225 / 405
differential kickback, after (mV)          0.28             0.17             0.44
========================================== ================ ================ ================

At 1 MS/s with 7 to 10 decisions a sample the comparator takes 2.1 to 3.0 uW at tt, inside its 6 uW share.
The comparator's capacitance on each top plate in reset, from a 10 MHz AC run, grows from 3.9 to 4.9 fF at
every corner. With the pair conducting and its drains held at the mid-integration level it grows from 4.4 to
7.7 to 8.1 fF. The extra 1 fF in reset is 0.19 % of the plate at ff_hot, which takes the top-plate share
from about 3.56 % to about 3.75 % of the 4 % budget and widens the ff_hot ramp by about two codes.
Note that ``dac_settle`` stands in for the comparator with one 4u/0.2u PMOS on each plate, so its
``cp_pct`` does not follow this change.

The planted fault ``tests/faults/comp_min_pair.patch`` (pair at 0.15u/0.13u) still applies. On a patched
copy ``comp_noise`` reads 2.53 mV rms at tt and 3.49 mV rms at ff_hot, and at ss_cold the latch never
splits within the bench, so the measure fails and the row has no value. comparator_noise fails at all
three corners.

Crossings
---------

``make crossings`` runs the block benches once at the corners of ``signoff/crossings.toml``, a configuration
that includes no locked file, and writes the table below. The comparator, switch and parasitic rows there
repeat the specification's or the block targets. The settle columns compare the clock generator's short and
long delays with the array's settling at the same corner. All figures are from the schematic (run of
``make crossings JOBS=1`` at commit c1d37c7). Every row was met at every crossing.

=========== ===== ====== ===== ====== ====== ===== ====== ==== ====== ====== ==== ====== =======
corner      noise offset delay short  long   stops ron    MSB  preset return cp   short  long
            (mV)  change (ns)  settle settle       (kOhm) step settle settle (%)  >= MSB >= rest
                  (mV)         (ns)   (ns)                (ns) (ns)   (ns)
=========== ===== ====== ===== ====== ====== ===== ====== ==== ====== ====== ==== ====== =======
ss_cold_hv  0.351 0.04   1.30  10.7   20.6   0     1.05   2.4  2.3    2.4    3.07 yes    yes
ss_hot_lv   0.421 0.06   2.78  19.2   36.9   0     2.27   2.6  2.5    2.5    3.12 yes    yes
ff_hot_lv   0.467 0.16   1.33  14.1   27.2   0     0.58   1.7  1.8    1.3    3.61 yes    yes
ff_cold_hv  0.400 0.10   0.77  8.27   16.0   0     0.37   1.7  1.6    1.2    3.53 yes    yes
ff_cold_lv  0.359 0.08   1.59  10.1   19.3   0     0.90   1.7  1.7    1.2    3.59 yes    yes
ff_hot_wcs  0.474 0.14   0.83  11.9   23.2   0     0.32   1.9  2.0    1.5    3.10 yes    yes
ss_cold_bcs 0.337 0.02   3.47  15.2   29.1   0     8.86   2.0  2.0    1.9    3.57 yes    yes
sf_cold_lv  0.351 0.04   2.17  12.2   23.4   0     2.06   2.1  2.1    1.5    3.33 yes    yes
fs_cold_lv  0.346 0.04   2.65  12.0   22.9   0     2.27   2.0  2.0    1.9    3.32 yes    yes
=========== ===== ====== ===== ====== ====== ===== ====== ==== ====== ====== ==== ====== =======

The corners are ss at 1.32 V and -20 C, ss at 1.08 V and 85 C, ff at 1.08 V and 85 C, ff at 1.32 V and
1.08 V at -20 C (all with the process's own passive corner), ff with wcs passives at 1.32 V and 85 C, ss
with bcs passives at 1.08 V and -20 C, and sf and fs with typical passives at 1.08 V and -20 C. The offset
change here has no mismatch. The comparator decides without error at every crossing. The slowest 1 mV
decision is 3.5 ns (ss with bcs passives), and the highest switch resistance is 8.9 kOhm at the same corner.

Mismatch on the record
----------------------

``make mismatch`` runs the whole-circuit record at tt over fixed mismatch seeds (``signoff sim ... record
--samples 5``, two runs at once) and tables each run's figures. signoff also runs the record without
mismatch. Each run took about 24 minutes of wall time with the machine shared. Figures from the schematic at
commit c1d37c7:

=========== ========== ========= ========= ========== ==========
run         code error fallbacks recovered power (uW) lowest LSB
            (LSB)                                     node (V)
=========== ========== ========= ========= ========== ==========
no mismatch 0.66       1         1         7.09       0.045
seed 1      0.73       1         1         7.08       0.045
seed 2      0.54       1         1         7.11       0.045
seed 3      0.97       1         1         7.08       0.045
seed 4      0.85       1         1         7.15       0.045
seed 5      0.67       1         1         7.10       0.044
=========== ========== ========= ========= ========== ==========

Every seed keeps the record within 1 LSB of its best-fit line (worst 0.97 LSB, seed 3) and takes and leaves
its fallback, and no run failed.
Power over the record at tt rose from 6.23 to 7.09 uW with the larger comparator, well inside 25 uW.

Capacitor array, drivers and switches
-------------------------------------

* **Switch resistance against the top-plate budget.** At 1.08 V and -20 C a transmission gate has a dead zone
  near 0.57 V, and its resistance times its junction capacitance is about 90 kOhm fF. A 10 kOhm switch then
  needs about 10 fF on the plate, which breaks the 4 % budget at 200 fF. The unit capacitor grew to
  4.9 x 4.9 um (36.8 fF), so each top plate is about 590 fF. kT/C drops to about 0.12 mV at tt; the switching
  energy of the array grows about three times.
* **Top-plate parasitics above 4 % at ff_hot.** With a 4.6 um unit the ratio read 4.01 %, because the MIM
  capacitors shrink 10 % at that corner while the switch capacitance does not. The 4.9 um unit gives 3.56 %.
* **A wrong preset leaks the held sample.** With both plates at 0.5 V, a preset of 256 + 32 takes the P plate
  to -0.01 V, and the off NMOS of the sampling switch leaks about 15 nA at ff_hot. The ``dac_settle`` bench now
  measures the preset after sampling the input of window 9, where that preset occurs, and prints the leakage.
