* sar_dac transfer: differential top-plate step of every bit and every window preset

.include build/stimuli/dac_transfer.spice
.include build/netlist/sar_sw.spice

* SUPPLIES AND REFERENCE
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
RREF vref_src vref 50
XDECAP vref 0 cap_cmim w=81.6u l=81.6u m=1      ; 10 pF of on-chip decoupling

* INPUTS
* Both plates sample 0.95 V, so the largest preset (480 LSB) leaves the lowered plate above ground.
VINP inp_src 0 0.95
RINP inp_src inp 1k
VINN inn_src 0 0.95
RINN inn_src inn 1k

* SAMPLING SWITCHES
RSW sw_src en 50
RSWB swb_src enb 50
RENS ens_src ens 50
RENSB ensb_src ensb 50
XSWTP topp inp en enb vref vdd 0 sar_sw
XSWTN topn inn en enb vref vdd 0 sar_sw
XSWLP lsbp vref en enb vref vdd 0 sar_sw
XSWLN lsbn vref en enb vref vdd 0 sar_sw
XSWBP botsp inp en enb vref vdd 0 sar_sw
XSWBN botsn inn en enb vref vdd 0 sar_sw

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

* DAC AND COMPARATOR LOAD
XDAC topp topn lsbp lsbn dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ens ensb botsp botsn vref 0 sar_dac

* The comparator's PMOS input device, tail off and drains held low, on each plate
XCMPP 0 topp 0 vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XCMPN 0 topn 0 vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(lsbp) v(lsbn) v(vref)
tran 0.1n 1595n 0 1n
rusage all
set wr_singlescale
set wr_vecnames
wrdata dac_transfer.txt v(topp) v(topn) v(lsbp) v(lsbn) v(vref)
.endc
.end
