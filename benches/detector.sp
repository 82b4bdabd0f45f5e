detector settling and output level at 30 GHz
.include ../spice/sense.spice

.csparam supply = {vdd}
vdd vdd 0 {vdd}
* the sensing chain on its own supply, to read its power
vdd_sense vdd_sense 0 {vdd}
xbias vdd 0 iamp vbp bias_ptat
* the amplifier's reference, a diode-connected unit
vamp iamp amp_ref 0
xamp_ref amp_ref amp_ref 0 0 npn13G2 Nx=1

* input port: 50 ohm source and the attenuator's 50 ohm a side
* source emf envelope a side, 44.72 mV is -20 dBm available: -28, then -20 dBm. The 8 dB step
* comes 35 ns after sense_en rises, where the controller's first decision falls.
venv env 0 pwl(0 0 0.1n 17.80m 36n 17.80m 36.1n 44.72m 140n 44.72m)
bsource_ip tone_ip 0 v = v(env) * sin(2*pi*30e9*time)
bsource_in tone_in 0 v = -v(env) * sin(2*pi*30e9*time)
vsmall_ip emf_ip tone_ip dc 0 ac 0.5
vsmall_in emf_in tone_in dc 0 ac 0.5 180
rsource_ip emf_ip rf_inp 50
rsource_in emf_in rf_inn 50
rterm_ip rf_inp 0 50
rterm_in rf_inn 0 50

* output port at the chains' small-signal balance, set from an .ac of this corner before the transient
.param balance_db = 0
bsource_op tone_op 0 v = pwr(10, {balance_db}/20) * v(env) * sin(2*pi*30e9*time)
bsource_on tone_on 0 v = -pwr(10, {balance_db}/20) * v(env) * sin(2*pi*30e9*time)
vsmall_op emf_op tone_op dc 0 ac 0.5
vsmall_on emf_on tone_on dc 0 ac 0.5 180
rsource_op emf_op rf_outp 50
rsource_on emf_on rf_outn 50
rterm_op rf_outp 0 50
rterm_on rf_outn 0 50

* the chain wakes at 1 ns, with the tone already on
vsense sense_source wake 0 pwl(0 0 1n 0 1.1n {vdd})
vwake wake 0 0
rsense sense_source sense_en 100

* latch held in precharge
* the pad in its state for codes 16 and up, which hold the typical settled code
xsense rf_inp rf_inn rf_outp rf_outn vdd_sense cmp_out sense_en 0 vbp vdd_sense 0 sense

.control
option rshunt=1e12

* the chains' balance, awake
alter vwake dc = $&supply
ac lin 1 30g 30g
let small_balance = db(v(xsense.in_drive_p) - v(xsense.in_drive_n)) - db(v(rf_inp) - v(rf_inn))
+ - db(v(xsense.out_drive_p) - v(xsense.out_drive_n)) + db(v(rf_outp) - v(rf_outn))
set balance = "$&small_balance"
echo "balance_db = $balance"
alterparam balance_db = $balance
reset

option method=trap
save vdd_sense#branch v(xsense.det_out) v(xsense.det_in) v(xsense.in_drive_p) v(xsense.in_drive_n) v(rf_inp) v(rf_inn)
+ v(sense_en)
* trapezoidal at 1 ps, the setting that tran_check holds within 0.05 db of .ac at every corner and crossing
tran 0.5p 140n 0 1p

* settling after the -28 to -20 dBm step at 36 ns, to its level 100 to 104 ns after it
let out = v(xsense.det_in)
meas tran v_low avg out from=35n to=36n
meas tran v_high avg out from=136n to=140n
let error = abs(out - v_high)
let tolerance = 0.02 * abs(v_high - v_low)
let window = (time gt 36n) * (error gt tolerance)
* a detector that moves by less than 1 mV reads as never settled, so a dead chain cannot pass
let settle_ns = (vecmax(time * window) - 36n) * 1e9 + 1e3 * (abs(v_high - v_low) lt 1m)
print settle_ns

let other = v(xsense.det_out)
meas tran other_low avg other from=35n to=36n
meas tran other_high avg other from=136n to=140n
let other_tolerance = 0.02 * abs(other_high - other_low)
let other_window = (time gt 36n) * (abs(other - other_high) gt other_tolerance)
let settle_out_ns = (vecmax(time * other_window) - 36n) * 1e9 + 1e3 * (abs(other_high - other_low) lt 1m)
print settle_out_ns

* wake-up: from sense_en rising until both detectors stay within the same tolerance of their level
* before the step, the accuracy that every later decision gets
let half_supply = supply / 2
meas tran t_wake when v(sense_en)=$&half_supply rise=1
let outside = ((abs(out - v_low) gt tolerance) + (abs(other - other_low) gt other_tolerance)) gt 0
let asleep = (time lt 36n) * (time gt t_wake) * outside
let wake_ns = (vecmax(time * asleep) - t_wake) * 1e9
print wake_ns

* output level, drive and port at -20 dBm
let drive = v(xsense.in_drive_p) - v(xsense.in_drive_n)
let port = v(rf_inp) - v(rf_inn)
meas tran drive_pp pp drive from=139n to=140n
meas tran port_pp pp port from=139n to=140n
let drive_mv = drive_pp / 4 * 1e3
let port_mv = port_pp / 4 * 1e3
print drive_mv port_mv
meas tran det_out_v avg out from=136n to=140n

* power of the sensing chain at -20 dBm, both detectors near balance
meas tran i_sense avg vdd_sense#branch from=136n to=140n
let sense_mw = -i_sense * supply * 1e3
meas tran det_other_v avg v(xsense.det_out) from=136n to=140n
print sense_mw

* and asleep, before sense_en rises
meas tran i_sleep avg vdd_sense#branch from=0.5n to=1n
let sense_sleep_mw = -i_sleep * supply * 1e3
print sense_sleep_mw
.endc
.end
