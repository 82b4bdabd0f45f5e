kavga small-signal transient against .ac at 30 ghz, top code and a code near balance
.include ../spice/channel.spice

* -40 dbm available from 100 ohm differential: emf = sqrt(8 * 100 * 0.1u)
.param tone_emf = 8.944m
.csparam supply={vdd}
.csparam emf={tone_emf}

vdd vdd 0 {vdd}
vclk clk 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
* sensing chain awake, as in the calibration
vsense sense_source 0 {vdd}
rsense sense_source sense_en 100
xdut rf_inp rf_inn rf_outp rf_outn vdd 0 clk code4 code3 code2 code1 code0 cmp_out sense_en channel

* the same sources serve .ac and the transient
vtone_p emf_p 0 dc 0 ac 0.5 sin(0 {tone_emf/2} 30g)
vtone_n emf_n 0 dc 0 ac 0.5 180 sin(0 {-tone_emf/2} 30g)
rsource_p emf_p rf_inp 50
rsource_n emf_n rf_inn 50
rload rf_outp rf_outn 100

.control
* the integration setting of the channel's rf transients: trapezoidal, at most 1 ps a step
option method=trap
set name = top
foreach code 31 21
  let bit4 = (floor($code / 16) - 2 * floor($code / 32)) * supply
  alter vcode4 dc = $&bit4
  let bit3 = (floor($code / 8) - 2 * floor($code / 16)) * supply
  alter vcode3 dc = $&bit3
  let bit2 = (floor($code / 4) - 2 * floor($code / 8)) * supply
  alter vcode2 dc = $&bit2
  let bit1 = (floor($code / 2) - 2 * floor($code / 4)) * supply
  alter vcode1 dc = $&bit1
  let bit0 = (floor($code / 1) - 2 * floor($code / 2)) * supply
  alter vcode0 dc = $&bit0

  ac lin 1 30g 30g
  let ac_db = db(2 * (v(rf_outp) - v(rf_outn)))
  set ac_gain = "$&ac_db"

  save v(rf_outp) v(rf_outn) v(emf_p) v(emf_n)
  tran 0.1p 2.5n 0 1p
  let output = v(rf_outp) - v(rf_outn)
  let source = v(emf_p) - v(emf_n)
  let output_sine = output * sin(2*pi*30e9*time)
  let output_cosine = output * cos(2*pi*30e9*time)
  let source_sine = source * sin(2*pi*30e9*time)
  let source_cosine = source * cos(2*pi*30e9*time)
  meas tran os integ output_sine from=1.5n to=2.5n
  meas tran oc integ output_cosine from=1.5n to=2.5n
  meas tran ss integ source_sine from=1.5n to=2.5n
  meas tran sc integ source_cosine from=1.5n to=2.5n
  let tran_gain = 20 * log10(2 * sqrt(os^2 + oc^2) / sqrt(ss^2 + sc^2))
  let tran_error = tran_gain - $ac_gain
  echo "ac_gain_{$name}_db = $ac_gain"
  echo "tran_gain_{$name}_db = $&tran_gain"
  echo "tran_error_{$name}_db = $&tran_error"
  set name = mid
end
.endc
.end
