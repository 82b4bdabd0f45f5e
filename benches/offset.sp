loop offset from the ports to cmp_out, one mismatch sample
.include ../spice/sense.spice

* offset_db is the port ratio V(rf_out)/V(rf_in) at which cmp_sa flips, less the designed balance,
* the small-signal ratio of the chains' drives with every device at its nominal value, as the
* balance testbench takes it. The chain is far from square law at this drive, so the settled
* preamplifier outputs at three holds are fitted with a parabola instead of being interpolated in power.
.param emf_in = 44.72m
* ramp centre, set from this sample's own small-signal balance before the transient
.param balance_db = 0
.param span_db = 1.5
.csparam span = {span_db}

vdd vdd 0 {vdd}
xbias vdd 0 iamp vbp bias_ptat
* the amplifier's reference, a diode-connected unit
vamp iamp amp_ref 0
xamp_ref amp_ref amp_ref 0 0 npn13G2 Nx=1

* input port at -20 dBm, 50 ohm source and the attenuator's 50 ohm a side
bsource_ip tone_ip 0 v = {emf_in} * min(time/0.1n, 1) * sin(2*pi*30e9*time)
bsource_in tone_in 0 v = {-emf_in} * min(time/0.1n, 1) * sin(2*pi*30e9*time)
vsmall_ip emf_ip tone_ip dc 0 ac 0.5
vsmall_in emf_in tone_in dc 0 ac 0.5 180
rsource_ip emf_ip rf_inp 50
rsource_in emf_in rf_inn 50
rterm_ip rf_inp 0 50
rterm_in rf_inn 0 50

* output port, ratio in dB from balance: holds at -span, 0 and +span, 8 ns ramps between
venvelope ratio 0 pwl(0 {-span_db} 10n {-span_db} 18n 0 26n 0 34n {span_db} 42n {span_db})
bsource_op tone_op 0 v = {emf_in} * pwr(10, ({balance_db} + v(ratio))/20) * min(time/0.1n, 1) * sin(2*pi*30e9*time)
bsource_on tone_on 0 v = {-emf_in} * pwr(10, ({balance_db} + v(ratio))/20) * min(time/0.1n, 1) * sin(2*pi*30e9*time)
vsmall_op emf_op tone_op dc 0 ac 0.5
vsmall_on emf_on tone_on dc 0 ac 0.5 180
rsource_op emf_op rf_outp 50
rsource_on emf_on rf_outn 50
rterm_op rf_outp 0 50
rterm_on rf_outn 0 50

* 1 GHz clock, real edges through 100 ohm
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclock clock_source clk 100

* chains awake from the start
vsense sense_source 0 {vdd}
rsense sense_source sense_en 100
* the pad in its state for codes 16 and up, which hold the typical settled code
xsense rf_inp rf_inn rf_outp rf_outn clk cmp_out sense_en 0 vbp vdd 0 sense

.control
option rshunt=1e12

* this sample's small-signal balance, the centre of the ramp
ac lin 1 30g 30g
let sample_balance = db(v(xsense.in_drive_p) - v(xsense.in_drive_n)) - db(v(rf_inp) - v(rf_inn))
+ - db(v(xsense.out_drive_p) - v(xsense.out_drive_n)) + db(v(rf_outp) - v(rf_outn))
set centre = "$&sample_balance"
alterparam balance_db = $centre
reset

option method=trap
save v(rf_inp) v(rf_inn) v(rf_outp) v(rf_outn) v(xsense.pre_p) v(xsense.pre_n) v(cmp_out)
* trapezoidal at 0.5 ps: at 1 ps, which tran_check holds for the channel's gain, the latch's threshold
* and the offset of a sample moved by 0.13 db
tran 0.5p 42n 0 0.5p

* port ratio against the source ratio, at the low hold
let port_in = v(rf_inp) - v(rf_inn)
let port_out = v(rf_outp) - v(rf_outn)
meas tran in_pp pp port_in from=8n to=10n
meas tran out_pp pp port_out from=8n to=10n
let loading_db = 20*log10(out_pp/in_pp) - ($centre - span)

* settled preamplifier outputs at the three holds
let pre = v(xsense.pre_p) - v(xsense.pre_n)
meas tran pre_low avg pre from=9n to=10n
meas tran pre_mid avg pre from=25n to=26n
meas tran pre_high avg pre from=41n to=42n

* latch threshold: the preamplifier output between the last low and the first high
* decision, on the falling clock edges at whole nanoseconds
meas tran t_flip when v(cmp_out)=0.6 rise=1 from=10n
let edge = 1n * floor(t_flip/1n)
let edge_before = edge - 1n
meas tran pre_at_flip find pre at=$&edge
meas tran pre_before_flip find pre at=$&edge_before
let latch_mv = (pre_at_flip + pre_before_flip)/2 * 1e3

* parabola through the holds, solved for the threshold
let a = (pre_high + pre_low - 2*pre_mid)/(2*span^2)
let b = (pre_high - pre_low)/(2*span)
let c = pre_mid - latch_mv/1e3
let flip_db = -2*c/(b + sqrt(b^2 - 4*a*c))
let flip_port_db = $centre + flip_db + loading_db
set flip_port = "$&flip_port_db"
let slope_mv_db = b*1e3
print loading_db latch_mv pre_low pre_mid pre_high slope_mv_db flip_port_db

* the designed balance: the same ratio with every device at its nominal value
alterparam npn13G2 mm_ok = 0
alterparam rppd mm_ok = 0
alterparam rhigh mm_ok = 0
alterparam cap_cmim mm_ok = 0
alterparam sg13g2_lv_nmos_delvto_mm = 0
alterparam sg13g2_lv_nmos_factuo_mm = 0
alterparam sg13g2_lv_nmos_dw_mm = 0
alterparam sg13g2_lv_nmos_dl_mm = 0
alterparam sg13g2_lv_pmos_delvto_mm = 0
alterparam sg13g2_lv_pmos_factuo_mm = 0
alterparam sg13g2_lv_pmos_dw_mm = 0
alterparam sg13g2_lv_pmos_dl_mm = 0
reset
ac lin 1 30g 30g
let balance_nominal_db = db(v(xsense.in_drive_p) - v(xsense.in_drive_n)) - db(v(rf_inp) - v(rf_inn))
+ - db(v(xsense.out_drive_p) - v(xsense.out_drive_n)) + db(v(rf_outp) - v(rf_outn))
let offset_db = $flip_port - balance_nominal_db
print balance_nominal_db offset_db
.endc
.end
