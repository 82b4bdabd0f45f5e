detector chains at 30 GHz: port loading, pad ratio and chain gains
.include ../spice/coil.spice

vdd vdd 0 {vdd}
* the buffers and detectors on their own supplies, to read their currents
vdd_buf vdd_buf 0 {vdd}
vdd_det vdd_det 0 {vdd}
xbias vdd 0 iamp vbp bias_ptat
* the amplifier's reference, a diode-connected unit
vamp iamp amp_ref 0
xamp_ref amp_ref amp_ref 0 0 npn13G2 Nx=1
* one unit of the bias line, drain held 0.6 V below vdd
xunit unit vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
vunit unit 0 {vdd - 0.6}

* chains awake
vsense sense_source 0 {vdd}
rsense sense_source sense_en 100

* input port, 100 ohm differential source and the attenuator's 100 ohm, with its tap and buffer
vsource_ip source_ip 0 dc 0 ac 0.5
vsource_in source_in 0 dc 0 ac -0.5
rsource_ip source_ip rf_inp 50
rsource_in source_in rf_inn 50
rterm_ip rf_inp 0 50
rterm_in rf_inn 0 50
xbuf_in tap_p tap_n in_drive_p in_drive_n buf_bias vbp sense_en vdd_buf 0 det_buf
xdet_in in_drive_p in_drive_n det_in ref vbp sense_en vdd_det 0 det_sq

* the same port bare
vbare_p bare_source_p 0 dc 0 ac 0.5
vbare_n bare_source_n 0 dc 0 ac -0.5
rbare_sp bare_source_p bare_p 50
rbare_sn bare_source_n bare_n 50
rbare_tp bare_p 0 50
rbare_tn bare_n 0 50

* output port, the amplifier's 100 ohm and the next stage's 100 ohm, with pad and buffer
vsource_op source_op 0 dc 0 ac 0.5
vsource_on source_on 0 dc 0 ac -0.5
rsource_op source_op rf_outp 50
rsource_on source_on rf_outn 50
rterm_op rf_outp 0 50
rterm_on rf_outn 0 50
xpad rf_outp rf_outn pad_p pad_n rf_inp rf_inn tap_p tap_n 0 det_pad
xbuf_out pad_p pad_n out_drive_p out_drive_n buf_bias vbp sense_en vdd_buf 0 det_buf
xdet_out out_drive_p out_drive_n det_out ref vbp sense_en vdd_det 0 det_sq

* both ports again with the chains asleep, whose loading must be the same
vsleep sleep_source 0 0
rsleep sleep_source sleep_en 100
vslp_ip slp_source_ip 0 dc 0 ac 0.5
vslp_in slp_source_in 0 dc 0 ac -0.5
rslp_sip slp_source_ip slp_inp 50
rslp_sin slp_source_in slp_inn 50
rslp_tip slp_inp 0 50
rslp_tin slp_inn 0 50
vslp_op slp_source_op 0 dc 0 ac 0.5
vslp_on slp_source_on 0 dc 0 ac -0.5
rslp_sop slp_source_op slp_outp 50
rslp_son slp_source_on slp_outn 50
rslp_top slp_outp 0 50
rslp_ton slp_outn 0 50
xslp_pad slp_outp slp_outn slp_pad_p slp_pad_n slp_inp slp_inn slp_tap_p slp_tap_n 0 det_pad
xslp_buf_in slp_tap_p slp_tap_n slp_in_drive_p slp_in_drive_n slp_buf_bias vbp sleep_en vdd 0 det_buf
xslp_det_in slp_in_drive_p slp_in_drive_n slp_det_in slp_ref vbp sleep_en vdd 0 det_sq
xslp_buf_out slp_pad_p slp_pad_n slp_out_drive_p slp_out_drive_n slp_buf_bias vbp sleep_en vdd 0 det_buf
xslp_det_out slp_out_drive_p slp_out_drive_n slp_det_out slp_ref vbp sleep_en vdd 0 det_sq

* a third buffer on ideal sources, for its input admittance
vprobe_p probe_p 0 dc 0 ac 0.5
vprobe_n probe_n 0 dc 0 ac -0.5
xbuf_probe probe_p probe_n probe_drive_p probe_drive_n buf_bias vbp sense_en vdd_buf 0 det_buf
xdet_probe probe_drive_p probe_drive_n probe_out ref vbp sense_en vdd_det 0 det_sq

.control
option rshunt=1e12
op
let buf_ma = -i(vdd_buf)*1e3/3
let det_ma = -i(vdd_det)*1e3/3
let unit_ua = i(vunit)*1e6
print unit_ua
print buf_ma det_ma v(det_in) v(xbuf_in.tail) v(xbuf_in.sp)

ac lin 3 29.9e9 30.1e9
let port_in = v(rf_inp) - v(rf_inn)
let port_out = v(rf_outp) - v(rf_outn)
let port_bare = v(bare_p) - v(bare_n)
let pad = v(pad_p) - v(pad_n)
let drive_in = v(in_drive_p) - v(in_drive_n)
let drive_out = v(out_drive_p) - v(out_drive_n)

* loading of each port against the bare port
let in_drop = db(port_in/port_bare)
let out_drop = db(port_out/port_bare)
meas ac in_drop_db find in_drop at=30e9
meas ac out_drop_db find out_drop at=30e9

* loading asleep against awake at each port
let in_shift = db((v(slp_inp) - v(slp_inn))/port_in)
let out_shift = db((v(slp_outp) - v(slp_outn))/port_out)
meas ac in_shift_db find in_shift at=30e9
meas ac out_shift_db find out_shift at=30e9

* pad ratio with its buffer, and each buffer's gain from its own input node
let tap = v(tap_p) - v(tap_n)
let pad_ratio = db(pad/port_out)
let tap_ratio = db(tap/port_in)
let gain_in = db(drive_in/tap)
let gain_out = db(drive_out/pad)
let match = gain_out - gain_in
meas ac pad_db find pad_ratio at=30e9
meas ac tap_db find tap_ratio at=30e9
meas ac gain_in_db find gain_in at=30e9
meas ac gain_out_db find gain_out at=30e9
meas ac match_db find match at=30e9

* port ratio V(rf_out)/V(rf_in) at which the two drives are equal
let balance = db(port_out/port_in) - db(drive_out/drive_in)
meas ac balance_db find balance at=30e9

* differential input admittance of a buffer, as shunt capacitance and conductance
let y_in = -i(vprobe_p)/2
let c_in = imag(y_in)/(2*pi*frequency)*1e15
let g_in = real(y_in)*1e6
meas ac cin_ff find c_in at=30e9
meas ac gin_us find g_in at=30e9
.endc
.end
