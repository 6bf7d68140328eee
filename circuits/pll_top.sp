* PLL analog top level

.subckt pll_top ref_in en div_rst_in preset4 preset3 preset2 preset1 preset0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+ dec ref_clk div adc_clk vdd vss

* reference buffer
xrefbuf ref_in vss vss vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_4

* oscillator
xbias en vbp vref vdd vss bias
xcore tankp tankn ct vbp coarse4 coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dco_core
xcoil tankp tankn ct vss coil

* bank drivers, one kit inverter a bit
xdc4 coarse_n4 vss vss vdd vdd coarse4 sky130_fd_sc_hd__inv_2
xdc3 coarse_n3 vss vss vdd vdd coarse3 sky130_fd_sc_hd__inv_2
xdc2 coarse_n2 vss vss vdd vdd coarse2 sky130_fd_sc_hd__inv_2
xdc1 coarse_n1 vss vss vdd vdd coarse1 sky130_fd_sc_hd__inv_2
xdc0 coarse_n0 vss vss vdd vdd coarse0 sky130_fd_sc_hd__inv_2
xdf7 fine_n7 vss vss vdd vdd fine7 sky130_fd_sc_hd__inv_2
xdf6 fine_n6 vss vss vdd vdd fine6 sky130_fd_sc_hd__inv_2
xdf5 fine_n5 vss vss vdd vdd fine5 sky130_fd_sc_hd__inv_2
xdf4 fine_n4 vss vss vdd vdd fine4 sky130_fd_sc_hd__inv_2
xdf3 fine_n3 vss vss vdd vdd fine3 sky130_fd_sc_hd__inv_2
xdf2 fine_n2 vss vss vdd vdd fine2 sky130_fd_sc_hd__inv_2
xdf1 fine_n1 vss vss vdd vdd fine1 sky130_fd_sc_hd__inv_2
xdf0 fine_n0 vss vss vdd vdd fine0 sky130_fd_sc_hd__inv_2

* output and divider buffers
xbufout tankp tankn adc_clk vdd vss cml2cmos
xbufdiv tankp tankn dco_clk vdd vss cml2cmos

* divider and detector
xrstbuf div_rst_in vss vss vdd vdd div_rst_n sky130_fd_sc_hd__buf_2
xdiv dco_clk div_rst_n preset4 preset3 preset2 preset1 preset0 div vdd vss div32
xbbpd ref_clk div dec vdd vss bbpd
.ends
