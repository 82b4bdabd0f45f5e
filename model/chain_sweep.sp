detector chains at 30 ghz: output against input level, both ports stepped together
.include ../spice/sense.spice

vdd vdd 0 {vdd}
xbias vdd 0 iamp vbp bias_ptat
* the amplifier's reference, a diode-connected unit
vamp iamp amp_ref 0
xamp_ref amp_ref amp_ref 0 0 npn13G2 Nx=1

* source emf a side for port levels of -44 to -2 dbm in 6 db steps, 16 ns each after 5 ns at rest
venv env 0 pwl(0 0 5n 0 5.1n 2.822m 21n 2.822m 21.1n 5.630m 37n 5.630m 37.1n 11.23m 53n 11.23m
+ 53.1n 22.41m 69n 22.41m 69.1n 44.72m 85n 44.72m 85.1n 89.23m 101n 89.23m 101.1n 178.0m 117n 178.0m
+ 117.1n 355.2m 133n 355.2m)

* input and output ports, 50 ohm source and 50 ohm termination a side
bsource_ip emf_ip 0 v = v(env) * sin(2*pi*30e9*time)
bsource_in emf_in 0 v = -v(env) * sin(2*pi*30e9*time)
rsource_ip emf_ip rf_inp 50
rsource_in emf_in rf_inn 50
rterm_ip rf_inp 0 50
rterm_in rf_inn 0 50
bsource_op emf_op 0 v = v(env) * sin(2*pi*30e9*time)
bsource_on emf_on 0 v = -v(env) * sin(2*pi*30e9*time)
rsource_op emf_op rf_outp 50
rsource_on emf_on rf_outn 50
rterm_op rf_outp 0 50
rterm_on rf_outn 0 50

* latch held in precharge
* chains awake
vsense sense_source 0 {vdd}
rsense sense_source sense_en 100
* the pad in its state for codes 16 and up, which hold the typical settled code
xsense rf_inp rf_inn rf_outp rf_outn vdd cmp_out sense_en 0 vbp vdd 0 sense

.control
option rshunt=1e12
option method=trap
save v(rf_inp) v(rf_inn) v(rf_outp) v(rf_outn) v(xsense.tap_p) v(xsense.tap_n) v(xsense.pad_p) v(xsense.pad_n)
+ v(xsense.det_in) v(xsense.det_out)
* trapezoidal at 1 ps, the setting that tran_check holds within 0.05 db of .ac at every corner and crossing
tran 0.5p 133n 0 1p

let port_in = v(rf_inp) - v(rf_inn)
let port_out = v(rf_outp) - v(rf_outn)
let tap = v(xsense.tap_p) - v(xsense.tap_n)
let pad = v(xsense.pad_p) - v(xsense.pad_n)
let det_in = v(xsense.det_in)
let det_out = v(xsense.det_out)

meas tran rest_in avg det_in from=4n to=5n
meas tran rest_out avg det_out from=4n to=5n
echo "rest $&rest_in $&rest_out"

* last nanosecond of each level
let level = 0
while level < 8
  let t_stop = 5n + 16n * (level + 1)
  let t_start = t_stop - 1n
  meas tran port_in_pp pp port_in from=$&t_start to=$&t_stop
  meas tran port_out_pp pp port_out from=$&t_start to=$&t_stop
  meas tran tap_pp pp tap from=$&t_start to=$&t_stop
  meas tran pad_pp pp pad from=$&t_start to=$&t_stop
  meas tran det_in_avg avg det_in from=$&t_start to=$&t_stop
  meas tran det_out_avg avg det_out from=$&t_start to=$&t_stop
  echo "level $&level $&port_in_pp $&port_out_pp $&tap_pp $&pad_pp $&det_in_avg $&det_out_avg"
  let level = level + 1
end
.endc
.end
