kavga power-up: supply ramp, reset held 10 us past 1.14 v, then the start-up calibration
.include ../spice/kavga.spice

* -20 dbm available from 100 ohm differential: emf = sqrt(8 * 100 * 10u)
.param tone_emf = 89.44m
.param f_tone = 30g
.param t_ramp = 10u
.param t_release = {t_ramp * 1.14 / vdd + 10u}
.param period = 10n
.csparam supply={vdd}
.csparam release={t_release}

vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
rsupply supply vdd 0.2

* clock and controls, real edges through a source resistance. the clock starts 5 ns before
* reset is released, because a clocked latch during the ramp drove an hbt of the bias core
* into a nan of the model's self-heating, which stopped the run
vclk clk_source 0 pulse(0 {vdd} {t_release - 5n} 100p 100p {period/2-100p} {period})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release+200p} {vdd})
rrst rst_source rst_n 100
rcal vdd cal_en 100
rcode4 code_in4 0 100
rcode3 code_in3 0 100
rcode2 code_in2 0 100
rcode1 code_in1 0 100
rcode0 code_in0 0 100

* tone from 50 ohm a side, on from tone_en until the end of the run
btone_p emf_p 0 v = {tone_emf/2} * sin(2*pi*{f_tone}*time) * min(1, max(0, (v(tone_en) + v(cal_done)) / {vdd}))
btone_n emf_n 0 v = {-tone_emf/2} * sin(2*pi*{f_tone}*time) * min(1, max(0, (v(tone_en) + v(cal_done)) / {vdd}))
rsource_p emf_p rf_inp 50
rsource_n emf_n rf_inn 50
rload rf_outp rf_outn 100

xdut rf_inp rf_inn rf_outp rf_outn vdd 0 clk rst_n cal_en code_in4 code_in3 code_in2 code_in1 code_in0
+ code4 code3 code2 code1 code0 tone_en cal_done kavga

* the biased state: the same bias and amplifier powered from the start
vsteady steady 0 {vdd}
xsteady_bias steady 0 steady_bias steady_line bias_ptat
xsteady_amp steady_inp steady_inn steady_bp steady_bn steady_cp steady_cn steady_outp steady_outn
+ steady_bias steady 0 amp_pair
xsteady_coils steady_bp steady_bn steady_cp steady_cn steady_bias steady 0 amp_coils
rsteady_inp steady_inp 0 50
rsteady_inn steady_inn 0 50
rsteady_outp steady_outp 0 50
rsteady_outn steady_outn 0 50

.control
option xtrtol=7

* the ramp and the wait need no fine step, and the tone is off until the first trial, so the
* step is left to the truncation error: the 30 ghz amplitude is then not converged, and the
* code settled here shows the sequence, while the calibration bench gives the gain figure.
* gear is kept here because trapezoidal stopped the ramp with a nan in an hbt's self-heating.
save v(rst_n) v(cal_done) v(tone_en) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xchan.bias) v(xdut.xchan.vbp) v(steady_bias) v(steady_line)
let t_stop = release + 165n
tran 1n $&t_stop 0 0.5n

* state at reset release against the biased state
let t_before = release - 20n
meas tran bias_release avg v(xdut.xchan.bias) from=$&t_before to=$&release
meas tran bias_steady avg v(steady_bias) from=$&t_before to=$&release
meas tran line_release avg v(xdut.xchan.vbp) from=$&t_before to=$&release
meas tran line_steady avg v(steady_line) from=$&t_before to=$&release
let bias_error_mv = (bias_release - bias_steady) * 1e3
let line_error_mv = (line_release - line_steady) * 1e3
let code_sum = v(code4) + v(code3) + v(code2) + v(code1) + v(code0)
meas tran code_release max code_sum from=0 to=$&release
meas tran tone_release max v(tone_en) from=0 to=$&release

meas tran t_reset when v(rst_n)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
let settle_cycles = ceil((t_done - t_reset) / 10n)
let t_code = t_done + 3n
meas tran level4 find v(code4) at=$&t_code
meas tran level3 find v(code3) at=$&t_code
meas tran level2 find v(code2) at=$&t_code
meas tran level1 find v(code1) at=$&t_code
meas tran level0 find v(code0) at=$&t_code
let settled_code = 16*(level4 gt 0.6) + 8*(level3 gt 0.6) + 4*(level2 gt 0.6) + 2*(level1 gt 0.6) + (level0 gt 0.6)
print bias_error_mv line_error_mv code_release tone_release settle_cycles settled_code
.endc
.end
