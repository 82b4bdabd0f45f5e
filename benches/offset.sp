loop offset from detectors to comparator, one mismatch sample
.include ../spice/amp_coils.spice

* offset_db is the port ratio V(rf_out)/V(rf_in) at which cmp_sa flips, less the pad's
* designed balance. Every block between the ports and cmp_out is the channel's own, with
* its mismatch, and bias_ptat feeds them as in the channel.
* The output tone is held 1 db below balance, ramped to 1 db above and held there. The
* preamplifier's settled outputs at the two levels are interpolated, in power, to the
* output at which cmp_sa (clocked at 1 ghz) flips during the ramp. Reading that output
* at the flip edge makes the latch's own offset part of the figure, free of the
* detectors' lag.
.param emf_in = 44.72m
.param balance_db = 5.3
.param span_db = 1.0
.param t_settle = 15n
.param t_ramp = 20n
.csparam balance = {balance_db}
.csparam span = {span_db}

vdd vdd 0 {vdd}

* input port at -20 dbm, 50 ohm source and 50 ohm attenuator input a side
bsource_ip emf_ip 0 v = {emf_in} * min(time/0.1n, 1) * sin(2*pi*30e9*time)
bsource_in emf_in 0 v = {-emf_in} * min(time/0.1n, 1) * sin(2*pi*30e9*time)
rsource_ip emf_ip rf_inp 50
rsource_in emf_in rf_inn 50
rterm_ip rf_inp 0 50
rterm_in rf_inn 0 50

* output port, ratio in db from balance: held low, ramped, held high
benvelope ratio 0 v = -{span_db} + {2*span_db} * min(max((time - {t_settle})/{t_ramp}, 0), 1)
bsource_op emf_op 0 v = {emf_in} * pwr(10, ({balance_db} + v(ratio))/20) * min(time/0.1n, 1) * sin(2*pi*30e9*time)
bsource_on emf_on 0 v = {-emf_in} * pwr(10, ({balance_db} + v(ratio))/20) * min(time/0.1n, 1) * sin(2*pi*30e9*time)
rsource_op emf_op rf_outp 50
rsource_on emf_on rf_outn 50
rterm_op rf_outp 0 50
rterm_on rf_outn 0 50

* sensing chain and bias as in the channel; the amplifier sits on iamp
xdet_in rf_inp rf_inn det_in idet vdd 0 det_sq
xpad rf_outp rf_outn pad_p pad_n 0 det_pad
xdet_out pad_p pad_n det_out idet vdd 0 det_sq
xpre det_in det_out pre_p pre_n icmp vdd 0 cmp_pre
xlatch pre_p pre_n clk cmp_out vdd 0 cmp_sa
xbias vdd 0 bias idet idet icmp bias_ptat
xamp amp_inp amp_inn basep basen collp colln amp_outp amp_outn bias vdd 0 amp_pair
xcoils basep basen collp colln bias vdd 0 amp_coils
ramp_inp amp_inp 0 50
ramp_inn amp_inn 0 50
ramp_outp amp_outp 0 50
ramp_outn amp_outn 0 50
.nodeset v(xbias.gate_n)=0.27

* 1 ghz clock for the search, real edges through 100 ohm
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclock clock_source clk 100

.control
save v(rf_inp) v(rf_inn) v(rf_outp) v(rf_outn) v(pre_p) v(pre_n) v(cmp_out)
tran 1p 45n 0 1.5p

* port ratio against the source ratio, held low
let port_in = v(rf_inp) - v(rf_inn)
let port_out = v(rf_outp) - v(rf_outn)
meas tran in_pp pp port_in from=12n to=15n
meas tran out_pp pp port_out from=12n to=15n
let loading_db = 20*log10(out_pp/in_pp) - (balance - span)

* settled preamplifier outputs at both levels
let pre = v(pre_p) - v(pre_n)
meas tran pre_low avg pre from=13n to=15n
meas tran pre_high avg pre from=43n to=45n

* latch offset: the preamplifier output between the last low and the first high decision,
* taken on the falling clock edges at whole nanoseconds
meas tran t_flip when v(cmp_out)=0.6 rise=1 from=15n
let edge = 1n * floor(t_flip/1n)
let edge_before = edge - 1n
meas tran pre_at_flip find pre at=$&edge
meas tran pre_before_flip find pre at=$&edge_before
let latch_mv = (pre_at_flip + pre_before_flip)/2 * 1e3

* the square-law chain is close to linear in power
let power_low = 10^(-span/10)
let power_high = 10^(span/10)
let power_flip = power_low + (power_high - power_low) * (latch_mv/1e3 - pre_low)/(pre_high - pre_low)
let offset_db = 10*log10(power_flip) + loading_db
print loading_db latch_mv pre_low pre_high offset_db
.endc
.end
