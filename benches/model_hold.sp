model_hold: top-plate step as the sampling switches open, over the input level, for the model
.include $ROOT/build/stimuli/dac_transfer.spice

* SUPPLIES AND REFERENCE
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
RREF vref_src vref 50
XDECAP vref 0 cap_cmim w=81.6u l=81.6u m=1      ; 10 pF of on-chip decoupling

* INPUTS
* Each run holds one pair of plate levels. The weight-64 bottom plates sample the same levels.
VINP inp_src 0 0.05
RINP inp_src inp 1k
VINN inn_src 0 0.95
RINN inn_src inn 1k
VBSP bsp_src 0 0.05
RBSP bsp_src bsp 1k
VBSN bsn_src 0 0.95
RBSN bsn_src bsn 1k

* SAMPLING SWITCHES
RSW sw_src en 50
RSWB swb_src enb 50
RENS ens_src ens 50
RENSB ensb_src ensb 50
XSWTP topp inp en enb vref vdd 0 sar_sw
XSWTN topn inn en enb vref vdd 0 sar_sw
XSWLP lsbp vref en enb vref vdd 0 sar_sw
XSWLN lsbn vref en enb vref vdd 0 sar_sw
XSWBP botsp bsp en enb vref vdd 0 sar_sw
XSWBN botsn bsn en enb vref vdd 0 sar_sw

* DRIVER INPUTS
RP8 dp8_src dp8 50
RP7 dp7_src dp7 50
RP6 dp6_src dp6 50
RP5 dp5_src dp5 50
RP4 dp4_src dp4 50
RP3 dp3_src dp3 50
RP2 dp2_src dp2 50
RP1 dp1_src dp1 50
RP0 dp0_src dp0 50
RN8 dn8_src dn8 50
RN7 dn7_src dn7 50
RN6 dn6_src dn6 50
RN5 dn5_src dn5 50
RN4 dn4_src dn4 50
RN3 dn3_src dn3 50
RN2 dn2_src dn2 50
RN1 dn1_src dn1 50
RN0 dn0_src dn0 50

* DAC AS IN THE CONVERTER
XDAC topp topn lsbp lsbn dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ens ensb botsp botsn vref 0 sar_dac
XCGP topp vref cap_cmim w=4.9u l=2.45u m=1      ; gain setting, as in sar_adc
XCGN topn vref cap_cmim w=4.9u l=2.45u m=1

* The comparator's PMOS input device, tail off and drains held low, on each plate
XCMPP 0 topp 0 vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XCMPN 0 topn 0 vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1

.option method=gear reltol=1e-4

* The switches open at 60 ns and ENS rises at 70 ns; the first bit state at 100 ns is not reached.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(topp) v(topn) v(vref)
tran 0.1n 98n 0 1n
rusage all
wrdata hold_1.txt v(topp) v(topn) v(vref)

alter vinp dc = 0.25
alter vbsp dc = 0.25
alter vinn dc = 0.75
alter vbsn dc = 0.75
tran 0.1n 98n 0 1n
rusage all
wrdata hold_2.txt v(topp) v(topn) v(vref)

alter vinp dc = 0.5
alter vbsp dc = 0.5
alter vinn dc = 0.5
alter vbsn dc = 0.5
tran 0.1n 98n 0 1n
rusage all
wrdata hold_3.txt v(topp) v(topn) v(vref)
.endc
.end
