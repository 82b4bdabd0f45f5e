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

* available power steps by 3 db every ns from -22 dbm, emf of a 100 ohm source
btone_p emf_p 0 v = 0.5 * pwl(time, 0n, 0.0710469, 0.95n, 0.0710469, 1n, 0.100356, 1.95n, 0.100356, 2n, 0.141757, 2.95n, 0.141757, 3n, 0.200237, 3.95n, 0.200237, 4n, 0.282843, 4.95n, 0.282843, 5n, 0.399526, 5.95n, 0.399526, 6n, 0.564345, 6.95n, 0.564345, 7n, 0.797159, 7.95n, 0.797159, 8n, 1.12602, 8.95n, 1.12602, 9n, 1.59054, 9.95n, 1.59054, 10n, 2.2467, 10.95n, 2.2467, 11n, 3.17355, 11.95n, 3.17355, 12n, 4.48275, 12.95n, 4.48275, 13n, 6.33206, 13.95n, 6.33206, 14n, 8.94427, 14.95n, 8.94427) * sin(2*pi*{f_tone}*time)
btone_n emf_n 0 v = -0.5 * pwl(time, 0n, 0.0710469, 0.95n, 0.0710469, 1n, 0.100356, 1.95n, 0.100356, 2n, 0.141757, 2.95n, 0.141757, 3n, 0.200237, 3.95n, 0.200237, 4n, 0.282843, 4.95n, 0.282843, 5n, 0.399526, 5.95n, 0.399526, 6n, 0.564345, 6.95n, 0.564345, 7n, 0.797159, 7.95n, 0.797159, 8n, 1.12602, 8.95n, 1.12602, 9n, 1.59054, 9.95n, 1.59054, 10n, 2.2467, 10.95n, 2.2467, 11n, 3.17355, 11.95n, 3.17355, 12n, 4.48275, 12.95n, 4.48275, 13n, 6.33206, 13.95n, 6.33206, 14n, 8.94427, 14.95n, 8.94427) * sin(2*pi*{f_tone}*time)
rsource_p emf_p rf_inp 50
rsource_n emf_n rf_inn 50
rload rf_outp rf_outn 100

xdut rf_inp rf_inn rf_outp rf_outn vdd 0 clk code4 code3 code2 code1 code0 cmp_out channel

.control
save v(rf_outp) v(rf_outn) v(emf_p) v(emf_n)
tran 1p 15n 0 1p

let output = v(rf_outp) - v(rf_outn)
let source = v(emf_p) - v(emf_n)
let output_sine = output * sin(2*pi*30e9*time)
let output_cosine = output * cos(2*pi*30e9*time)
let source_sine = source * sin(2*pi*30e9*time)
let source_cosine = source * cos(2*pi*30e9*time)

* gain of each step over its last 18 periods
let gain = vector(15)
let power = vector(15)
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let t_start = $step * 1n + 0.35n
  let t_stop = t_start + 0.6n
  meas tran os integ output_sine from=$&t_start to=$&t_stop
  meas tran oc integ output_cosine from=$&t_start to=$&t_stop
  meas tran ss integ source_sine from=$&t_start to=$&t_stop
  meas tran sc integ source_cosine from=$&t_start to=$&t_stop
  let gain[$step] = 20 * log10(2 * sqrt(os^2 + oc^2) / sqrt(ss^2 + sc^2))
  let power[$step] = -22 + 3 * $step
end
print gain

* first step 1 db below the small-signal gain, interpolated in db
let target = gain[0] - 1
let found = 0
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if found = 0
    if gain[$step] < target
      let below = $step - 1
      let p1db_dbm = power[below] + 3 * (gain[below] - target) / (gain[below] - gain[$step])
      let found = 1
    end
  end
end
if found = 1
  print p1db_dbm
else
  echo compression: no step reaches 1 db of compression up to 20 dbm
end
.endc
.end
