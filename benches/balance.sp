kavga loop balance at 30 ghz from .ac at every code
.include ../spice/channel.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}
vclk clk 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
* sensing chain awake, as at the decisions; the sweep repeats each code asleep
vsense sense_source 0 {vdd}
rsense sense_source sense_en 100
xdut rf_inp rf_inn rf_outp rf_outn vdd 0 clk code4 code3 code2 code1 code0 cmp_out sense_en channel

* 1 v of differential emf from 50 ohm a side, next combiner input as load
vtone_p emf_p 0 dc 0 ac 0.5
vtone_n emf_n 0 dc 0 ac 0.5 180
rsource_p emf_p rf_inp 50
rsource_n emf_n rf_inn 50
rload rf_outp rf_outn 100

.control
set worst_shift = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  let port_in = v(rf_inp) - v(rf_inn)
  let port_out = v(rf_outp) - v(rf_outn)
  let drive_in = v(xdut.xsense.in_drive_p) - v(xdut.xsense.in_drive_n)
  let drive_out = v(xdut.xsense.out_drive_p) - v(xdut.xsense.out_drive_n)
  wrdata balance_{$code}.txt port_in port_out drive_in drive_out
  let awake_db = db(port_out)
  set awake_db = "$&awake_db"
  destroy

  * the same code in mission mode
  alter vsense dc = 0
  ac lin 1 30g 30g
  let shift = db(v(rf_outp) - v(rf_outn)) - $awake_db
  if abs(shift) gt abs($worst_shift)
    set worst_shift = "$&shift"
  end
  destroy
  alter vsense dc = $&supply
end
echo "sleep_shift_db = $worst_shift"
.endc
.end
