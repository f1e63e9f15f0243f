energy: DAC and comparator energy of the record, predictive against conventional
.include spice/sar_adc.spice
.include build/stimuli/record.spice
.include benches/adc_pins.inc

Vdda vdda_src 0 pwl(0 0 100n {vdd})
Vddd vddd_src 0 pwl(0 0 100n {vdd})
Vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})

* TM=00 or TM=01, ALPHA=2
.param conventional = 0
Vtm1 tm1_src 0 0
Vtm0 tm0_src 0 {conventional * vdd}
Vm3 msb3_src 0 0
Vm2 msb2_src 0 0
Vm1 msb1_src 0 0
Vm0 msb0_src 0 0
Va2 alpha2_src 0 0
Va1 alpha1_src 0 {vdd}
Va0 alpha0_src 0 0

.include benches/adc_options.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clks) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(valid) v(pred) v(forced) v(sath) v(satl) v(vdda_src) v(vref_src) v(vddd_src) i(vdda) i(vref) i(vddd)

* the same record twice, predictive then conventional
tran 5n 25.02u
* reset below restarts the counters, so each analysis prints its own cost
rusage all
if length(time) < 100
  quit 1
end
wrdata energy_pred.txt v(clks) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1)
+ v(dout0) v(valid) v(pred) v(forced) v(sath) v(satl) v(vdda_src) v(vref_src) v(vddd_src) i(vdda) i(vref)
+ i(vddd)

alterparam conventional = 1
reset
tran 5n 25.02u
rusage all
if length(time) < 100
  quit 1
end
wrdata energy_conv.txt v(clks) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1)
+ v(dout0) v(valid) v(pred) v(forced) v(sath) v(satl) v(vdda_src) v(vref_src) v(vddd_src) i(vdda) i(vref)
+ i(vddd)
.endc
.end
