* PLL analog top level

.subckt pll_top ref_in en div_rst_in preset4 preset3 preset2 preset1 preset0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ dec ref_clk div ref_logic div_logic adc_clk vdd vss

* reference buffer, then the logic's own clock buffer
xrefbuf ref_in vss vss vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_4
xreflogic ref_clk vss vss vdd vdd ref_logic sky130_fd_sc_hd__clkbuf_2

* oscillator
xbias en vbp vref vdd vss bias
xcore tankp tankn ct vbp coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd vss dco_core
xcoil tankp tankn ct vss coil

* bank drivers
xdrivers coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fcell14 fcell13 fcell12 fcell11 fcell10 fcell9 fcell8 fcell7 fcell6 fcell5 fcell4 fcell3 fcell2 fcell1 fcell0
+ fine3 fine2 fine1 fine0 vdd vss bank_drivers

* output and divider buffers
xbufout tankp tankn adc_clk vdd vss cml2cmos
xbufdiv tankp tankn dco_clk vdd vss cml2cmos

* divider, then the same kit buffer as the reference with the same load, so the detector's threshold sees equal edges
xrstbuf div_rst_in vss vss vdd vdd div_rst_n sky130_fd_sc_hd__buf_2
xdiv dco_clk div_rst_n preset4 preset3 preset2 preset1 preset0 div_raw vdd vss div32
xdivbuf div_raw vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4
xdivlogic div vss vss vdd vdd div_logic sky130_fd_sc_hd__clkbuf_2

* detector
xbbpd ref_clk div dec vdd vss bbpd
.ends
