kavga lowest-code input compression at 30 ghz from a stepped tone
.include ../spice/channel.spice

.param f_tone = 30g

vdd vdd 0 {vdd}
vclk clk 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* available power in dbm, 2 db a ns from -22 dbm. The sweep stops at -6 dbm, where the port swings
* 0.11 v a side and an on switch, its gate at vdd, sees at most 1.31 v from gate to channel at tt, within 10 %
* above the 1.2 v of the sg13_lv devices.
vlevel level 0 pwl(0 -22 0.95n -22 1n -20 1.95n -20 2n -18 2.95n -18 3n -16 3.95n -16 4n -14 4.95n -14 5n -12 5.95n -12 6n -10 6.95n -10 7n -8 7.95n -8 8n -6 9n -6)
btone_p emf_p 0 v = 0.5 * sqrt(0.8) * pwr(10, v(level)/20) * sin(2*pi*{f_tone}*time)
btone_n emf_n 0 v = -0.5 * sqrt(0.8) * pwr(10, v(level)/20) * sin(2*pi*{f_tone}*time)
rsource_p emf_p rf_inp 50
rsource_n emf_n rf_inn 50
rload rf_outp rf_outn 100

* mission mode, sensing chain asleep
vsense sense_source 0 0
rsense sense_source sense_en 100
xdut rf_inp rf_inn rf_outp rf_outn vdd 0 clk code4 code3 code2 code1 code0 cmp_out sense_en channel

.control
option method=trap
save v(rf_outp) v(rf_outn) v(emf_p) v(emf_n)
* trapezoidal at 1 ps, the setting that tran_check holds within 0.05 db of .ac at every corner and crossing
tran 0.5p 9n 0 1p

let output = v(rf_outp) - v(rf_outn)
let source = v(emf_p) - v(emf_n)
let output_sine = output * sin(2*pi*30e9*time)
let output_cosine = output * cos(2*pi*30e9*time)
let source_sine = source * sin(2*pi*30e9*time)
let source_cosine = source * cos(2*pi*30e9*time)

* gain of each step over its last 18 periods
let gain = vector(9)
let power = vector(9)
foreach step 0 1 2 3 4 5 6 7 8
  let t_start = $step * 1n + 0.35n
  let t_stop = t_start + 0.6n
  meas tran os integ output_sine from=$&t_start to=$&t_stop
  meas tran oc integ output_cosine from=$&t_start to=$&t_stop
  meas tran ss integ source_sine from=$&t_start to=$&t_stop
  meas tran sc integ source_cosine from=$&t_start to=$&t_stop
  let gain[$step] = 20 * log10(2 * sqrt(os^2 + oc^2) / sqrt(ss^2 + sc^2))
  let power[$step] = -22 + 2 * $step
end
print gain

* first step 1 db below the small-signal gain, interpolated in db
let target = gain[0] - 1
let found = 0
foreach step 1 2 3 4 5 6 7 8
  if found = 0
    if gain[$step] < target
      let below = $step - 1
      let p1db_dbm = power[below] + 2 * (gain[below] - target) / (gain[below] - gain[$step])
      let found = 1
    end
  end
end
* without a 1 db point below the rating there is no p1db to print, only the compression reached
let compression_db = gain[0] - gain[8]
print compression_db
if found = 1
  print p1db_dbm
else
  echo compression: no 1 db point up to -6 dbm, where the sweep stops at the switches' rating
end
.endc
.end
