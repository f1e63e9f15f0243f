* sar_sw on-resistance and off-state load

* SUPPLIES AND CONTROLS
VDD vdd_src 0 {vdd}
RDD vdd_src vdd 1
VEN en_src 0 {vdd}
REN en_src en 50
VENB enb_src 0 0
RENB enb_src enb 50
VREF ref_src 0 {vref}
RREF ref_src ref 50

* ON SWITCH
* VSENSE drops 1 mV across the switch, so its current gives the resistance directly.
VA a 0 0.5
VSENSE a b 1m
XON b a en enb ref vdd 0 sar_sw

* OFF SWITCH, A SIDE
VC c 0 dc 0.5 ac 1
VD d 0 0.5
XOFF c d enb en ref vdd 0 sar_sw

* OFF SWITCH LEAKAGE
* Plate at 62.5 mV, half its lowest sampled level (VREF/8 from the weight-64 sampling), input at 1.0 V.
VL leak 0 62.5m
VLB leak_in 0 1.0
XLEAK leak leak_in enb en ref vdd 0 sar_sw

* HOLD ISOLATION
* The same plate level against an input at the bottom of the range: the difference is what an input that
* moves during the conversion adds to the held charge.
VL2 leak2 0 62.5m
VLB2 leak_in2 0 10m
XLEAK2 leak2 leak_in2 enb en ref vdd 0 sar_sw

.control
set num_threads=1
save i(VSENSE) i(VC) i(VL) i(VL2)

dc VA 0 1.0 0.005
let ron = 1m/abs(i(VSENSE))
let ron_max_kohm = vecmax(ron)/1k
let ron_mid_kohm = ron[100]/1k
if ron_max_kohm > 0
  echo "ron_max_kohm = $&ron_max_kohm"
  echo "ron_mid_kohm = $&ron_mid_kohm"
else
  echo "ron_max_kohm = 1e9"
  quit 1
end

* Overlap to EN and ENB is included, because the top plate sees it the same way.
ac lin 1 1meg 1meg
let cj_ff = abs(imag(i(VC)))/(2*pi*1meg)/1f
if cj_ff > 0
  echo "cj_ff = $&cj_ff"
else
  echo "cj_ff = 1e9"
  quit 1
end

op
let leak_na = abs(i(VL))/1n
let leak_swing_na = abs(i(VL) - i(VL2))/1n
echo "leak_na = $&leak_na"
echo "leak_swing_na = $&leak_swing_na"
.endc
.end
