* chramp top level with sar_ctrl co-simulated in Icarus

* The bench deck defines the d_cosim model sar_logic, because only the deck
* gets $ROOT replaced: .model sar_logic d_cosim(simulation="ivlng"
* + sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=100p)

.subckt chramp vdd vss vin vref ibias clk rst_n shift_en ramp_en ramp_clk
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid

xcore vdd vss vin vref ibias ramp_en sample track drive
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 cmpclk ramp_rst cmp
+ chramp_core

xlogic vdd vss clk rst_n cmp shift_en ramp_clk sample track drive
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 cmpclk ramp_rst
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid
+ sar_ctrl_cosim

.ends chramp

* d_cosim takes Verilog ports in declaration order, vectors msb first
.subckt sar_ctrl_cosim vdd vss clk rst_n cmp shift_en ramp_clk sample track drive
+ lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 lvl6 lvl7 lvl8 lvl9 lvl10 lvl11 lvl12 cmpclk ramp_rst
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid

* d_cosim passes no event for an input that keeps its starting value, so a
* reset held from time zero never reaches the flops: the bench must give
* rst_n a falling edge after time zero.
ain [clk rst_n cmp shift_en ramp_clk] [d_clk d_rst_n d_cmp d_shift_en d_ramp_clk] logic_in

alogic [d_clk d_rst_n d_cmp d_shift_en d_ramp_clk]
+ [d_sample d_track d_drive
+  d_lvl12 d_lvl11 d_lvl10 d_lvl9 d_lvl8 d_lvl7 d_lvl6 d_lvl5 d_lvl4 d_lvl3 d_lvl2 d_lvl1 d_lvl0
+  d_cmpclk d_ramp_rst
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ sar_logic

aout [d_sample d_track d_drive
+  d_lvl12 d_lvl11 d_lvl10 d_lvl9 d_lvl8 d_lvl7 d_lvl6 d_lvl5 d_lvl4 d_lvl3 d_lvl2 d_lvl1 d_lvl0
+  d_cmpclk d_ramp_rst
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+ [sample track drive
+  lvl12 lvl11 lvl10 lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+  cmpclk ramp_rst
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid]
+ logic_out

.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.ends sar_ctrl_cosim
