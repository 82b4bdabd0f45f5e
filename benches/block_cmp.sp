preamplifier gain and offset, comparator decision time and kickback
.param vin=0 vsa=0.5m vcm_sa=0.7 rpre=7.5k

vdd vdd 0 {vdd}
vsupply_pre vdd_pre 0 {vdd}
vsupply_sa vdd_sa 0 {vdd}
xbias vdd 0 iamp vbp bias_ptat
* the amplifier's reference, a diode-connected unit
vamp iamp amp_ref 0
xamp_ref amp_ref amp_ref 0 0 npn13G2 Nx=1

* detector outputs: source resistance and filter capacitor near 0.85 V
vdp dp 0 {0.85 + vin/2}
vdn dn 0 {0.85 - vin/2}
rdp dp inp 3k
rdn dn inn 3k
cdp inp 0 200f
cdn inn 0 200f
* awake
vsense sense_source 0 {vdd}
rsense sense_source sense_en 100
xpre inp inn pre_p pre_n vbp sense_en vdd_pre 0 cmp_pre
xsa_load pre_p pre_n clk load_out sense_en vdd_sa 0 cmp_sa

* comparator alone, 1 mV alternating each cycle through the preamplifier's output resistance
vsp sp 0 pulse({vcm_sa + vsa} {vcm_sa - vsa} 10n 50p 50p {20n - 50p} 40n)
vsn sn 0 pulse({vcm_sa - vsa} {vcm_sa + vsa} 10n 50p 50p {20n - 50p} 40n)
rsp sp sa_p {rpre}
rsn sn sa_n {rpre}
xsa sa_p sa_n clk cmp_out sense_en vdd_sa 0 cmp_sa
cout cmp_out 0 5f

vclk clks 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
rclk clks clk 100

.control
option rshunt=1e12
save inp inn pre_p pre_n sa_p sa_n clk cmp_out vsupply_pre#branch vsupply_sa#branch

* preamplifier gain from +-2 mV, and its offset referred to the input
alterparam vin=2m
reset
op
let diff_plus = v(pre_p) - v(pre_n)
let cm_out = (v(pre_p) + v(pre_n))/2
set diff_plus = $&diff_plus
set cm_out = $&cm_out
alterparam vin=-2m
reset
op
let pre_gain = ($diff_plus - (v(pre_p) - v(pre_n)))/4m
set pre_gain = $&pre_gain
alterparam vin=0
reset
op
let pre_offset_mv = -(v(pre_p) - v(pre_n))/$pre_gain*1e3
let pre_gain = $pre_gain
let pre_cm_v = $cm_out
let pre_ua = -i(vsupply_pre)*1e6
print pre_gain pre_offset_mv pre_cm_v pre_ua

* decision time at 1 mV, falling clock edges at 5 ns plus 10 ns steps
alterparam vcm_sa = $cm_out
reset
option method=trap
tran 2p 80n
meas tran t_up trig v(clk) val=0.57 fall=4 targ v(cmp_out) val=0.57 rise=1 td=30n
meas tran t_down trig v(clk) val=0.57 fall=6 targ v(cmp_out) val=0.57 fall=1 td=50n
let decision_ns = max(t_up, t_down)*1e9

* kickback at the detector outputs
let kick = v(inp) - v(inn)
meas tran kick_d pp kick from=20n to=80n
meas tran kick_p pp v(inp) from=20n to=80n
let kickback_uv = kick_d*1e6
let kickback_cm_uv = kick_p*1e6
meas tran i_sa avg vsupply_sa#branch from=20n to=80n
let sa_ua = -i_sa*1e6/2
print decision_ns kickback_uv kickback_cm_uv sa_ua
.endc
.end
