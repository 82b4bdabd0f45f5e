detector settling and transfer at 30 GHz
.include ../spice/amp_coils.spice

vdd vdd 0 {vdd}

* 100 ohm differential port, 50 ohm source and 50 ohm termination a side
* envelope in volts of source emf a side, 44.72 mV is -20 dBm available
venv env 0 pwl(0 0 0.1n 17.80m 20n 17.80m 20.1n 44.72m 40n 44.72m
+ 40.1n 14.14m 48n 14.14m 48.1n 17.80m 56n 17.80m 56.1n 22.41m 64n 22.41m
+ 64.1n 28.21m 72n 28.21m 72.1n 35.52m 80n 35.52m 80.1n 44.72m 88n 44.72m
+ 88.1n 56.30m 96n 56.30m 96.1n 70.88m 104n 70.88m 104.1n 89.23m 112n 89.23m
+ 112.1n 112.3m 120n 112.3m 120.1n 141.4m 128n 141.4m)
bsrcp emfp 0 v=v(env)*sin(2*pi*30e9*time)
bsrcn emfn 0 v=-v(env)*sin(2*pi*30e9*time)
rsp emfp inp 50
rsn emfn inn 50
rtp inp 0 50
rtn inn 0 50

xdet inp inn out idet vdd 0 det_sq

* the rest of the channel's sensing and bias, with an idle output port
xpad idle_p idle_n pad_p pad_n 0 det_pad
xdet_other pad_p pad_n other idet vdd 0 det_sq
ridle_p idle_p 0 25
ridle_n idle_n 0 25
xpre out other pre_p pre_n icmp vdd 0 cmp_pre
xlatch pre_p pre_n 0 cmp_out vdd 0 cmp_sa
xbias vdd 0 bias idet idet icmp bias_ptat
xamp amp_inp amp_inn basep basen collp colln amp_outp amp_outn bias vdd 0 amp_pair
xcoils basep basen collp colln bias vdd 0 amp_coils
ramp_inp amp_inp 0 50
ramp_inn amp_inn 0 50
ramp_outp amp_outp 0 50
ramp_outn amp_outn 0 50
.nodeset v(xbias.gate_n)=0.27

.control
save v(out) v(inp) v(inn) v(xdet.bp) v(xdet.bn)
tran 0.5p 128n 0 1.5p

* settling after the -28 to -20 dBm step at 20 ns
meas tran v_low avg v(out) from=19n to=20n
meas tran v_high avg v(out) from=39n to=40n
let error = abs(v(out) - v_high)
let tolerance = 0.02 * abs(v_high - v_low)
let window = (time gt 20n) * (time lt 40n) * (error gt tolerance)
let settle_ns = (vecmax(time * window) - 20n) * 1e9
print settle_ns

* drive at the bases and the port at -20 dBm
meas tran vb_pp pp v(xdet.bp) from=38n to=40n
meas tran vp_pp pp v(inp) from=38n to=40n
let base_mv = vb_pp / 2 * 1e3
let port_mv = vp_pp / 2 * 1e3
let loading_db = 20 * log10(vp_pp / 2 / 22.36m)
print base_mv port_mv loading_db

* transfer, -30 to -10 dBm in 2 dB steps of 8 ns
meas tran det_out_m30 avg v(out) from=47n to=48n
meas tran det_out_m28 avg v(out) from=55n to=56n
meas tran det_out_m26 avg v(out) from=63n to=64n
meas tran det_out_m24 avg v(out) from=71n to=72n
meas tran det_out_m22 avg v(out) from=79n to=80n
meas tran det_out_m20 avg v(out) from=87n to=88n
meas tran det_out_m18 avg v(out) from=95n to=96n
meas tran det_out_m16 avg v(out) from=103n to=104n
meas tran det_out_m14 avg v(out) from=111n to=112n
meas tran det_out_m12 avg v(out) from=119n to=120n
meas tran det_out_m10 avg v(out) from=127n to=128n
let det_slope_mv_db = (det_out_m22 - det_out_m18) / 4 * 1e3
print det_slope_mv_db
.endc
.end
