detector buffer with its detector, mixed-mode s-parameters and stability
.include ../spice/coil.spice

vdd vdd 0 {vdd}
xbias vdd 0 iamp vbp bias_ptat
* the amplifier's reference, a diode-connected unit
vamp iamp amp_ref 0
xamp_ref amp_ref amp_ref 0 0 npn13G2 Nx=1

vsense sense_source 0 {vdd}
rsense sense_source sense_en 100
xbuf inp inn drive_p drive_n buf_bias vbp sense_en vdd 0 det_buf
xdet drive_p drive_n det ref vbp sense_en vdd 0 det_sq

* 50 ohm a side, ports 1 and 2 the buffer input, 3 and 4 the detector drive
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 drive_p 0 dc 0 ac 1 portnum 3 z0 50
v4 drive_n 0 dc 0 ac 1 portnum 4 z0 50

.control
option rshunt=1e12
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
let mu_d = real(mu_dd)
let mu_c = real(mu_cc)
meas sp buf_mu_min min mu_d from=0.5e9 to=110e9
meas sp buf_mu_cm_min min mu_c from=0.5e9 to=110e9

* input resistance a side, differential mode
let zin = 50*(1 + dd11)/(1 - dd11)
let rin = real(zin)
meas sp rin_min min rin from=0.5e9 to=110e9
.endc
.end
