* kavga: the channel with its calibration controller
.include channel.spice

* the controller is co-simulated from its rtl in icarus
.model kavga_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kavga_cosim.vvp"]

* bridges stand for the standard cells' input thresholds and output edges
.model kavga_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p)
.model kavga_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)

.subckt kavga rf_inp rf_inn rf_outp rf_outn vdd vss clk rst_n cal_en code_in4 code_in3 code_in2 code_in1 code_in0
+ code4 code3 code2 code1 code0 tone_en cal_done
xchan rf_inp rf_inn rf_outp rf_outn vdd vss clk code4 code3 code2 code1 code0 cmp_out sense_en channel

ain [clk rst_n cal_en code_in4 code_in3 code_in2 code_in1 code_in0 cmp_out]
+ [d_clk d_rst_n d_cal_en d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_cmp_out] kavga_in
alogic [d_clk d_rst_n d_cal_en d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_cmp_out]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_tone_en d_sense_en d_cal_done] kavga_logic
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_tone_en d_sense_en d_cal_done]
+ [code4 code3 code2 code1 code0 tone_en sense_en cal_done] kavga_out
.ends kavga
