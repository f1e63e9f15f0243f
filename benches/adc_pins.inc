* SUPPLIES AND REFERENCE
Rdda vdda_src vdda 1
Rddd vddd_src vddd 1
Vref vref_src 0 {vref}
Rref vref_src vref 50

* SIGNAL SOURCES
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k
Rclks clks_src clks 50
Rrst rst_src rst_n 50
Rtm1 tm1_src tm1 50
Rtm0 tm0_src tm0 50
Rm3 msb3_src msb3 50
Rm2 msb2_src msb2 50
Rm1 msb1_src msb1 50
Rm0 msb0_src msb0 50
Ra2 alpha2_src alpha2 50
Ra1 alpha1_src alpha1 50
Ra0 alpha0_src alpha0 50

Xadc vinp vinn vref vdda vddd 0 clks rst_n tm1 tm0 msb3 msb2 msb1 msb0 alpha2 alpha1 alpha0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sath satl pred forced sar_adc

* PAD LOADS
Cl9 dout9 0 20f
Cl8 dout8 0 20f
Cl7 dout7 0 20f
Cl6 dout6 0 20f
Cl5 dout5 0 20f
Cl4 dout4 0 20f
Cl3 dout3 0 20f
Cl2 dout2 0 20f
Cl1 dout1 0 20f
Cl0 dout0 0 20f
Clv valid 0 20f
Clh sath 0 20f
Cll satl 0 20f
Clp pred 0 20f
Clf forced 0 20f
