testmode: window test at the centres found by a conventional fit, and 48 codes either side
.include spice/sar_adc.spice
.include build/stimuli/testmode.spice
.include benches/adc_pins.inc

Vdda vdda_src 0 pwl(0 0 100n {vdd})
Vddd vddd_src 0 pwl(0 0 100n {vdd})
Vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})

* ALPHA=2, test mode and window from the stimulus
Va2 alpha2_src 0 0
Va1 alpha1_src 0 {vdd}
Va0 alpha0_src 0 0

.include benches/adc_options.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clks) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(valid) v(pred) v(forced) v(sath) v(satl)

* GAIN AND OFFSET FIT
tran 5n 3.01u
* reset below restarts the counters, so each analysis prints its own cost
rusage all
if length(time) < 100
  quit 1
end
wrdata testmode_fit.txt v(clks) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1)
+ v(dout0) v(valid) v(pred) v(forced) v(sath) v(satl)
shell PYTHONPATH=$ROOT python3 -m measure.testmode fit
if $shellstatus > 0
  quit 1
end
source testmode_centres.ngs

* WINDOWS
reset
tran 5n 27.01u
rusage all
if length(time) < 100
  quit 1
end
wrdata testmode.txt v(clks) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1)
+ v(dout0) v(valid) v(pred) v(forced) v(sath) v(satl)
.endc
.end
