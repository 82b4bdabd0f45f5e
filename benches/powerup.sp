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

* clock and controls, real edges through a source resistance
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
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

.control
option xtrtol=7
option method=trap

* the biased state that the supply ramp must reach before reset is released
op
let current_op = -i(vsupply)
let bias_op = v(xdut.xchan.bias)
let line_op = v(xdut.xchan.vbp)
set current_op = "$&current_op"
set bias_op = "$&bias_op"
set line_op = "$&line_op"

* the ramp and the wait need no fine step, and the tone is off until the first trial, so the
* step is left to the truncation error: the 30 ghz amplitude is then not converged, and the
* code settled here shows the sequence, while the calibration bench gives the gain figure
save v(rst_n) v(cal_done) v(tone_en) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply) v(xdut.xchan.bias) v(xdut.xchan.vbp)
let t_stop = release + 145n
tran 1n $&t_stop 0 0.5n

* state at reset release against the biased state
let t_before = release - 20n
meas tran current_release avg i(vsupply) from=$&t_before to=$&release
meas tran bias_release avg v(xdut.xchan.bias) from=$&t_before to=$&release
meas tran line_release avg v(xdut.xchan.vbp) from=$&t_before to=$&release
let current_error_pct = (-current_release / $current_op - 1) * 100
let bias_error_mv = (bias_release - $bias_op) * 1e3
let line_error_mv = (line_release - $line_op) * 1e3
meas tran code_release max v(code4) from=0 to=$&release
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
print current_error_pct bias_error_mv line_error_mv settle_cycles settled_code
.endc
.end
