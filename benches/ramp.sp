ramp: conventional conversion of a full-scale staircase from power-up and reset
.include spice/sar_adc.spice
.include build/stimuli/ramp.spice
.include benches/adc_pins.inc

Vdda vdda_src 0 pwl(0 0 100n {vdd})
Vddd vddd_src 0 pwl(0 0 100n {vdd})
Vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})

* TM=01
Vtm1 tm1_src 0 0
Vtm0 tm0_src 0 {vdd}
Vm3 msb3_src 0 0
Vm2 msb2_src 0 0
Vm1 msb1_src 0 0
Vm0 msb0_src 0 0
Va2 alpha2_src 0 0
Va1 alpha1_src 0 0
Va0 alpha0_src 0 0

.include benches/adc_options.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clks) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(valid) v(pred) v(forced) v(sath) v(satl) v(vdda_src) v(vddd_src) v(vref_src) i(vdda) i(vddd) i(vref)
+ v(xadc.lsbp) v(xadc.lsbn) v(xadc.topp) v(xadc.topn)
tran 5n 17.02u
rusage all
if length(time) < 100
  quit 1
end
wrdata ramp.txt v(clks) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1)
+ v(dout0) v(valid) v(pred) v(forced) v(sath) v(satl) v(vdda_src) v(vddd_src) v(vref_src) i(vdda) i(vddd) i(vref)
let high_p = vecmax(v(xadc.topp))
let high_n = vecmax(v(xadc.topn))
let top_high = (high_p + high_n + abs(high_p - high_n)) / 2
let low_p = vecmin(v(xadc.lsbp))
let low_n = vecmin(v(xadc.lsbn))
let lsb_low = (low_p + low_n - abs(low_p - low_n)) / 2
echo "top_plate_max_v = $&top_high"
echo "lsb_node_min_v = $&lsb_low"
.endc
.end
