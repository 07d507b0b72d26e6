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
+  d_ctlb33 d_ctlb32 d_ctlb31 d_ctlb30 d_ctlb29 d_ctlb28 d_ctlb27 d_ctlb26 d_ctlb25
+  d_ctlb24 d_ctlb23 d_ctlb22 d_ctlb21 d_ctlb20 d_ctlb19 d_ctlb18 d_ctlb17
+  d_ctlb16 d_ctlb15 d_ctlb14 d_ctlb13 d_ctlb12 d_ctlb11 d_ctlb10 d_ctlb9 d_ctlb8
+  d_ctlb7 d_ctlb6 d_ctlb5 d_ctlb4 d_ctlb3 d_ctlb2 d_ctlb1 d_ctlb0
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid] sar
abridge_out
+ [d_s_in d_s_top d_cen
+  d_ctlb33 d_ctlb32 d_ctlb31 d_ctlb30 d_ctlb29 d_ctlb28 d_ctlb27 d_ctlb26 d_ctlb25
+  d_ctlb24 d_ctlb23 d_ctlb22 d_ctlb21 d_ctlb20 d_ctlb19 d_ctlb18 d_ctlb17
+  d_ctlb16 d_ctlb15 d_ctlb14 d_ctlb13 d_ctlb12 d_ctlb11 d_ctlb10 d_ctlb9 d_ctlb8
+  d_ctlb7 d_ctlb6 d_ctlb5 d_ctlb4 d_ctlb3 d_ctlb2 d_ctlb1 d_ctlb0
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [s_in s_top cen
+  ctlb33 ctlb32 ctlb31 ctlb30 ctlb29 ctlb28 ctlb27 ctlb26 ctlb25
+  ctlb24 ctlb23 ctlb22 ctlb21 ctlb20 ctlb19 ctlb18 ctlb17
+  ctlb16 ctlb15 ctlb14 ctlb13 ctlb12 ctlb11 ctlb10 ctlb9 ctlb8
+  ctlb7 ctlb6 ctlb5 ctlb4 ctlb3 ctlb2 ctlb1 ctlb0
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] from_logic

* bench comparator
* Each half bK weighs 2^(K-1) units and b0 one unit, of 512 a side; ctlb33..ctlb17 are the p side. The logic
* puts out the complements, whose sums differ by the DAC level with the opposite sign.
vin vin 0 pwl(0 0.3 7.3u 0.3 7.301u -0.55 12.3u -0.55 12.301u 0.8)
bdac dac 0 v = -{vref/vdd/512} * (
+   128*(v(ctlb33)+v(ctlb32)) + 64*(v(ctlb31)+v(ctlb30)) + 32*(v(ctlb29)+v(ctlb28)) + 16*(v(ctlb27)+v(ctlb26))
+ + 8*(v(ctlb25)+v(ctlb24)) + 4*(v(ctlb23)+v(ctlb22)) + 2*(v(ctlb21)+v(ctlb20)) + v(ctlb19)+v(ctlb18) + v(ctlb17)
+ - 128*(v(ctlb16)+v(ctlb15)) - 64*(v(ctlb14)+v(ctlb13)) - 32*(v(ctlb12)+v(ctlb11)) - 16*(v(ctlb10)+v(ctlb9))
+ - 8*(v(ctlb8)+v(ctlb7)) - 4*(v(ctlb6)+v(ctlb5)) - 2*(v(ctlb4)+v(ctlb3)) - v(ctlb2)-v(ctlb1) - v(ctlb0))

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
