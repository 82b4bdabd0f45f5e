kavga start-up calibration at 30 ghz, whole channel as transistors with its controller
.include ../spice/kavga.spice

* -20 dbm available from 100 ohm differential: emf = sqrt(8 * 100 * 10u)
.param tone_emf = 89.44m
.param f_tone = 30g
.param t_release = 1n
.param period = 10n
.csparam supply={vdd}

vdd vdd 0 {vdd}

* clock and controls, real edges through a source resistance
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release+200p} {vdd})
rrst rst_source rst_n 100
vcal cal_source 0 {vdd}
rcal cal_source cal_en 100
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

* next combiner input, differential only
rload rf_outp rf_outn 100

* common-mode kick at the output 2 ns before the first decision
ikick_p 0 rf_outp pulse(0 1m 58n 20p 20p 200p 1)
ikick_n 0 rf_outn pulse(0 1m 58n 20p 20p 200p 1)

xdut rf_inp rf_inn rf_outp rf_outn vdd 0 clk rst_n cal_en code_in4 code_in3 code_in2 code_in1 code_in0
+ code4 code3 code2 code1 code0 tone_en cal_done kavga

.control
* the xspice bridges cut trtol to 1 for the whole circuit, which halves the step with
* no change in the 30 ghz amplitude, so the usual tolerance is restored
option xtrtol=7

* gear damps the 30 ghz tone by up to 0.95 db at a fast corner
* trapezoidal at 1 ps, the setting that tran_check holds within 0.05 db of .ac at every corner and crossing
option method=trap
save v(rf_outp) v(rf_outn) v(emf_p) v(emf_n) v(rst_n) v(cal_done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd)
+ v(xdut.sense_en)
tran 1p 158n 0 1p

meas tran t_reset when v(rst_n)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
let settle_cycles = ceil((t_done - t_reset) / 10n)

* settled code, read after the gates settle, in mission mode with the sensing chain asleep
meas tran t_sleep when v(xdut.sense_en)=0.6 fall=1
let t_start = t_done + 5n
let t_stop = t_start + 6n
meas tran level4 find v(code4) at=$&t_start
meas tran level3 find v(code3) at=$&t_start
meas tran level2 find v(code2) at=$&t_start
meas tran level1 find v(code1) at=$&t_start
meas tran level0 find v(code0) at=$&t_start
let settled_code = 16*(level4 gt 0.6) + 8*(level3 gt 0.6) + 4*(level2 gt 0.6) + 2*(level1 gt 0.6) + (level0 gt 0.6)

* 30 ghz phasors over a whole number of periods
let output = v(rf_outp) - v(rf_outn)
let source = v(emf_p) - v(emf_n)
let sine = sin(2*pi*30e9*time)
let cosine = cos(2*pi*30e9*time)
let output_sine = output * sine
let output_cosine = output * cosine
let source_sine = source * sine
let source_cosine = source * cosine
meas tran os integ output_sine from=$&t_start to=$&t_stop
meas tran oc integ output_cosine from=$&t_start to=$&t_stop
meas tran ss integ source_sine from=$&t_start to=$&t_stop
meas tran sc integ source_cosine from=$&t_start to=$&t_stop
let gain_db = 20 * log10(2 * sqrt(os^2 + oc^2) / sqrt(ss^2 + sc^2))
let gain_error_db = gain_db - 3.0

* supply power in mission mode, and in calibration mode over the last cycle of the search
meas tran mission_current avg i(vdd) from=$&t_start to=$&t_stop
let power_mission_mw = -mission_current * supply * 1e3
let t_last = t_done - 9.5n
let t_write = t_done - 0.5n
meas tran search_current avg i(vdd) from=$&t_last to=$&t_write
let power_mw = -search_current * supply * 1e3
let asleep_ns = (t_start - t_sleep) * 1e9

print settled_code gain_db gain_error_db settle_cycles power_mw power_mission_mw asleep_ns
.endc
.end
