sar_logic in d_cosim: three conversions against a bench comparator

.param vdd=1.2 vref=1.0
.param tclk={1/2.4meg}

* clock, reset and test mode
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_source clk 50
cclk clk 0 10f
vrst rst_source 0 pwl(0 0 1.05u 0 1.051u {vdd})
rrst rst_source rst_n 1k
vtm tm_source 0 0
rtm tm_source tm 1k

* logic
* d_cosim connects the bits of a vector port most significant first.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic_cosim.vvp"]

abridge_in [clk rst_n tm cmp] [d_clk d_rst_n d_tm d_cmp] to_logic
alogic [d_clk d_rst_n d_tm d_cmp]
+ [d_s_in d_s_top d_cen
+  d_ctl33 d_ctl32 d_ctl31 d_ctl30 d_ctl29 d_ctl28 d_ctl27 d_ctl26 d_ctl25
+  d_ctl24 d_ctl23 d_ctl22 d_ctl21 d_ctl20 d_ctl19 d_ctl18 d_ctl17
+  d_ctl16 d_ctl15 d_ctl14 d_ctl13 d_ctl12 d_ctl11 d_ctl10 d_ctl9 d_ctl8
+  d_ctl7 d_ctl6 d_ctl5 d_ctl4 d_ctl3 d_ctl2 d_ctl1 d_ctl0
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid] sar
abridge_out
+ [d_s_in d_s_top d_cen
+  d_ctl33 d_ctl32 d_ctl31 d_ctl30 d_ctl29 d_ctl28 d_ctl27 d_ctl26 d_ctl25
+  d_ctl24 d_ctl23 d_ctl22 d_ctl21 d_ctl20 d_ctl19 d_ctl18 d_ctl17
+  d_ctl16 d_ctl15 d_ctl14 d_ctl13 d_ctl12 d_ctl11 d_ctl10 d_ctl9 d_ctl8
+  d_ctl7 d_ctl6 d_ctl5 d_ctl4 d_ctl3 d_ctl2 d_ctl1 d_ctl0
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [s_in s_top cen
+  ctl33 ctl32 ctl31 ctl30 ctl29 ctl28 ctl27 ctl26 ctl25
+  ctl24 ctl23 ctl22 ctl21 ctl20 ctl19 ctl18 ctl17
+  ctl16 ctl15 ctl14 ctl13 ctl12 ctl11 ctl10 ctl9 ctl8
+  ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] from_logic

* bench comparator
* Each half bK weighs 2^(K-1) units and b0 one unit, of 512 a side; ctl33..ctl17 are the p side.
vin vin 0 pwl(0 0.3 7.3u 0.3 7.301u -0.55 12.3u -0.55 12.301u 0.8)
bdac dac 0 v = {vref/vdd/512} * (
+   128*(v(ctl33)+v(ctl32)) + 64*(v(ctl31)+v(ctl30)) + 32*(v(ctl29)+v(ctl28)) + 16*(v(ctl27)+v(ctl26))
+ + 8*(v(ctl25)+v(ctl24)) + 4*(v(ctl23)+v(ctl22)) + 2*(v(ctl21)+v(ctl20)) + v(ctl19)+v(ctl18) + v(ctl17)
+ - 128*(v(ctl16)+v(ctl15)) - 64*(v(ctl14)+v(ctl13)) - 32*(v(ctl12)+v(ctl11)) - 16*(v(ctl10)+v(ctl9))
+ - 8*(v(ctl8)+v(ctl7)) - 4*(v(ctl6)+v(ctl5)) - 2*(v(ctl4)+v(ctl3)) - v(ctl2)-v(ctl1) - v(ctl0))

.model sign adc_bridge in_low=0 in_high=0
.model inverter d_inverter
.model decision d_dff
.model low d_pulldown
acompare [%vd(vin dac)] [d_above] sign
aclock_b d_clk d_clk_b inverter
alatch d_above d_clk_b d_low d_low d_decision d_decision_b decision
alow d_low low
abridge_cmp [d_decision] [cmp_source] from_logic
rcmp cmp_source cmp 100

.tran 1n 18u
.meas tran valid_area integ v(valid) from=0 to=18u
.meas tran valid_count param='floor(valid_area/(vdd*tclk)+0.5)'
.meas tran dout_1 find par('(512*v(dout9)+256*v(dout8)+128*v(dout7)+64*v(dout6)+32*v(dout5)
+ +16*v(dout4)+8*v(dout3)+4*v(dout2)+2*v(dout1)+v(dout0))/vdd') at=7.6u
.meas tran dout_2 find par('(512*v(dout9)+256*v(dout8)+128*v(dout7)+64*v(dout6)+32*v(dout5)
+ +16*v(dout4)+8*v(dout3)+4*v(dout2)+2*v(dout1)+v(dout0))/vdd') at=12.6u
.meas tran dout_3 find par('(512*v(dout9)+256*v(dout8)+128*v(dout7)+64*v(dout6)+32*v(dout5)
+ +16*v(dout4)+8*v(dout3)+4*v(dout2)+2*v(dout1)+v(dout0))/vdd') at=17.6u
.end
