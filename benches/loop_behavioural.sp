Behavioural bang-bang loop around the RTL

* run length, reference phase and timing of reset and run
.include params.inc
.csparam tstop={tstop}

* reference, 100 MHz exactly
vrefcntl refcntl 0 0
aref refcntl ref refosc
.model refosc d_osc cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5
+ init_phase={refphase} rise_delay=1e-12 fall_delay=1e-12

* reset pulse and loop enable
vrst rsta 0 pwl(0 1 1p 1 2p 0 {trelease} 0 {trelease+1p} 1)
vrun runa 0 pwl(0 0 {trun} 0 {trun+1p} 1)
actl [rsta runa] [rst_n run] level
.model level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12

* loop logic in Icarus
alogic [ref rst_n dec run]
+ [fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+  fine_n3 fine_n2 fine_n1 fine_n0
+  coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+  preset4 preset3 preset2 preset1 preset0 gear1 gear0 locked] logic
.model logic d_cosim simulation="ivlng" sim_args=["pll_cosim.vvp"] delay=10e-12

* fine bank, one volt a bit switched on
afine [fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0]
+ [vc14 vc13 vc12 vc11 vc10 vc9 vc8 vc7 vc6 vc5 vc4 vc3 vc2 vc1 vc0 vf3 vf2 vf1 vf0] bank
.model bank dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12
* each unary cell is worth 16 codes
bcode code 0 v=255-16*(v(vc0)+v(vc1)+v(vc2)+v(vc3)+v(vc4)+v(vc5)+v(vc6)+v(vc7)+v(vc8)+v(vc9)+v(vc10)+v(vc11)+v(vc12)+v(vc13)+v(vc14))-(8*v(vf3)+4*v(vf2)+2*v(vf1)+v(vf0))

* DCO, 3.2 GHz at code 100.25 and -210 kHz a code
adco code dco dcoosc
.model dcoosc d_osc cntl_array=[0 255] freq_array=[3.2210525e9 3.1675025e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12

* divide by 32
adiv dco div divider
.model divider d_fdiv div_factor=32 high_cycles=16 i_count=0 rise_delay=1e-12 fall_delay=1e-12

* detector, then retiming on the falling edge
aref_n ref ref_n inverter
.model inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
asample div ref NULL NULL div_sampled late sampler
aretime late ref_n NULL NULL dec dec_n sampler
.model sampler d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12

.control
set num_threads=1
tran 10p $&tstop 0 20p
eprint ref div dec run gear1 gear0 locked
+ fcell_n14 fcell_n13 fcell_n12 fcell_n11 fcell_n10 fcell_n9 fcell_n8 fcell_n7 fcell_n6 fcell_n5 fcell_n4 fcell_n3 fcell_n2 fcell_n1 fcell_n0
+ fine_n3 fine_n2 fine_n1 fine_n0
.endc
.end
