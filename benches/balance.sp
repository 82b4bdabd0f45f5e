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

* the attenuator alone into 100 ohm, for the port term without the amplifier behind it
xdrv4 code4 b4 bn4 vdd 0 sw_drv
xdrv3 code3 b3 bn3 vdd 0 sw_drv
xdrv2 code2 b2 bn2 vdd 0 sw_drv
xdrv1 code1 b1 bn1 vdd 0 sw_drv
xdrv0 code0 b0 bn0 vdd 0 sw_drv
xatt att_inp att_inn att_outp att_outn b4 b3 b2 bn4 bn3 bn2 bn1 bn0 0 att5
vatt_p att_emf_p 0 dc 0 ac 0.5
vatt_n att_emf_n 0 dc 0 ac 0.5 180
ratt_source_p att_emf_p att_inp 50
ratt_source_n att_emf_n att_inn 50
ratt_load att_outp att_outn 100

.control
* KLU found no operating point at 2 to 6 of the 160 corners, with and without a 1 Tohm shunt
option sparse
setplot const
let loop = vector(32)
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
  let const.loop[$code] = db(drive_out / drive_in)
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
  setplot const
end
echo "sleep_shift_db = $worst_shift"

* the search, a decision of 1 (output detector ahead) clearing the trial bit
let settled = 0
foreach weight 16 8 4 2 1
  let trial = settled + $weight
  if loop[trial] le 0
    let settled = trial
  end
end
let bit4 = (floor(settled / 16) - 2 * floor(settled / 32)) * supply
let bit3 = (floor(settled / 8) - 2 * floor(settled / 16)) * supply
let bit2 = (floor(settled / 4) - 2 * floor(settled / 8)) * supply
let bit1 = (floor(settled / 2) - 2 * floor(settled / 4)) * supply
let bit0 = (floor(settled / 1) - 2 * floor(settled / 2)) * supply
echo "$&settled" > part_code.txt

* port term at the settled code with the attenuator alone into 100 ohm
alter vcode4 dc = $&bit4
alter vcode3 dc = $&bit3
alter vcode2 dc = $&bit2
alter vcode1 dc = $&bit1
alter vcode0 dc = $&bit0
ac lin 1 30g 30g
let port_in = v(att_inp) - v(att_inn)
wrdata part_att_alone.txt port_in
destroy
setplot const

* the same with the typical rppd sheet resistance of the kit's res_typ
alterparam rsh_rppd = 260.0
reset
alter vcode4 dc = $&bit4
alter vcode3 dc = $&bit3
alter vcode2 dc = $&bit2
alter vcode1 dc = $&bit1
alter vcode0 dc = $&bit0
ac lin 1 30g 30g
let port_in = v(rf_inp) - v(rf_inn)
wrdata part_sheet_held.txt port_in
destroy
setplot const

* and with the lv nmos corner parameters of the kit's mos_tt as well
alterparam sg13g2_lv_nmos_vfbo = 1.0
alterparam sg13g2_lv_nmos_ctl = 1.2080
alterparam sg13g2_lv_nmos_rsw1 = 0.7200
alterparam sg13g2_lv_nmos_muew = 0.8500
alterparam sg13g2_lv_nmos_dphibo = 0.9915
alterparam sg13g2_lv_nmos_dphibl = 0.9693
alterparam sg13g2_lv_nmos_dphibw = 0.9749
alterparam sg13g2_lv_nmos_dphiblw = 0.9754
alterparam sg13g2_lv_nmos_themuo = 0.8757
alterparam sg13g2_lv_nmos_thesatl = 0.7850
alterparam sg13g2_lv_nmos_thesatw = 1.5000
alterparam sg13g2_lv_nmos_thesatlw = 0.6127
alterparam sg13g2_lv_nmos_toxo = 1.0000
alterparam sg13g2_lv_nmos_toxovo = 1.0000
alterparam sg13g2_lv_nmos_cjorbot = 1.0000
alterparam sg13g2_lv_nmos_cjorsti = 1.0000
alterparam sg13g2_lv_nmos_cjorgat = 1.0000
alterparam rsh_rppd = 260.0
reset
alter vcode4 dc = $&bit4
alter vcode3 dc = $&bit3
alter vcode2 dc = $&bit2
alter vcode1 dc = $&bit1
alter vcode0 dc = $&bit0
ac lin 1 30g 30g
let port_in = v(rf_inp) - v(rf_inn)
wrdata part_switches_held.txt port_in
.endc
.end
