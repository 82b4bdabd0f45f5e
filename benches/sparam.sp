kavga channel mixed-mode s-parameters at every code
.include ../spice/channel.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}
vclk clk 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
* mission mode, sensing chain asleep
vsense sense_source 0 0
rsense sense_source sense_en 100
xdut rf_inp rf_inn rf_outp rf_outn vdd 0 clk code4 code3 code2 code1 code0 cmp_out sense_en channel

* ports 1 and 3 are the input pair, 2 and 4 the output pair
vport1 rf_inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_outp 0 dc 0 ac 1 portnum 2 z0 50
vport3 rf_inn 0 dc 0 ac 1 portnum 3 z0 50
vport4 rf_outn 0 dc 0 ac 1 portnum 4 z0 50

.control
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
  sp lin 9 28g 32g
  wrdata sp_band_{$code}.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  sp dec 20 0.5g 110g
  wrdata sp_wide_{$code}.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
end
.endc
.end
