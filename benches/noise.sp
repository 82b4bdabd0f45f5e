kavga top-code noise figure at 30 ghz from .noise
.include ../spice/channel.spice

vdd vdd 0 {vdd}
vclk clk 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}

* 100 ohm differential source, the n side mirrored from the p side
vsignal emf_p 0 dc 0 ac 0.5
emirror emf_n 0 emf_p 0 -1
rsource_p emf_p rf_inp 50
rsource_n emf_n rf_inn 50
rload rf_outp rf_outn 100

* mission mode, sensing chain asleep
vsense sense_source 0 0
rsense sense_source sense_en 100
xdut rf_inp rf_inn rf_outp rf_outn vdd 0 clk code4 code3 code2 code1 code0 cmp_out sense_en channel

* run temperature, for the 290 k reference of the noise figure
btemperature celsius 0 v = temper
rtemperature celsius 0 1k

.control
* klu breaks .noise, so this deck alone goes back to the default solver
option sparse
op
let t_run = v(celsius) + 273.15
noise v(rf_outp, rf_outn) vsignal lin 3 29.9g 30.1g 1
setplot noise1

* the source resistors' own share, at the run temperature
let source = onoise_rsource_p[1]^2 + onoise_rsource_n[1]^2
let total = onoise_spectrum[1]^2
let t_run = op1.t_run
let nf_db = 10 * log10(1 + (total - source) / (source * 290 / t_run))
print nf_db
.endc
.end
