amplifier pair with coils and bias, mixed-mode s-parameters
.include ../spice/amp_coils.spice

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
xbias vbias 0 iamp vbp bias_ptat
vref iamp bias 0
xamp inp inn bp bn cp cn outp outn bias vdd 0 amp_pair
xcoils bp bn cp cn bias vdd 0 amp_coils

* 50 ohm a side, ports 1 and 2 the input pair, 3 and 4 the output pair
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

.control
op
let amp_ref_ma = i(vref)*1e3
let amp_side_ma = -i(vdd)*1e3/2
let amp_power_mw = -(i(vdd) + i(vbias))*v(vdd)*1e3
let amp_vce_v = v(cp)
print amp_ref_ma amp_side_ma amp_power_mw amp_vce_v

sp dec 50 0.5e9 110e9

* mixed-mode conversion
let dd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let dd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let dd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let dd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let cc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2)/2
let cc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2)/2
let cc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4)/2
let cc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4)/2

* rollett mu, differential and common mode
let ddet = dd11*dd22 - dd12*dd21
let mu_dd = (1 - mag(dd11)^2)/(mag(dd22 - ddet*conj(dd11)) + mag(dd12*dd21))
let cdet = cc11*cc22 - cc12*cc21
let mu_cc = (1 - mag(cc11)^2)/(mag(cc22 - cdet*conj(cc11)) + mag(cc12*cc21))

let gain = db(dd21)
let s11 = db(dd11)
let s22 = db(dd22)
let mu_d = real(mu_dd)
let mu_c = real(mu_cc)
meas sp amp_gain_db find gain at=30e9
meas sp amp_gain_min_db min gain from=28e9 to=32e9
meas sp amp_gain_max_db max gain from=28e9 to=32e9
meas sp amp_s11_db find s11 at=30e9
meas sp amp_s11_max_db max s11 from=28e9 to=32e9
meas sp amp_s22_db find s22 at=30e9
meas sp amp_mu_min min mu_d from=0.5e9 to=110e9
meas sp amp_mu_cm_min min mu_c from=0.5e9 to=110e9
.endc
.end
