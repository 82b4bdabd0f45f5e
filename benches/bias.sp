bias generator against its T/R law, with the amplifier and a sensing unit as loads
.include ../spice/amp_coils.spice

vdd vdd 0 {vdd}
xbias vdd 0 iamp vbp bias_ptat
vref iamp bias 0
* the drawn core carries the amplifier; its switch gates sit at 0 v, which the dc point does not see
xcore inp inn outp outn 0 0 0 0 0 0 0 0 bp bn cp cn bias vdd 0 vga_core
xcoils bp bn cp cn bias vdd 0 amp_coils
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50

* one sensing unit on vbp, drain 0.5 V below vdd; the post step fails unless it is the vbp diode's size
vunit unit 0 {vdd-0.5}
xunit unit vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1

* replica of the core resistor R1; the post step fails unless its w and l are R1's
ireplica 0 replica 10u
xreplica replica 0 0 rppd w=1u l=10.45u b=0 m=1
btemp celsius 0 v=temper

* the step response starts with the core gate line held 30 mV below its operating point
.param vgate_start=0.6
.ic v(xbias.vpc)={vgate_start}

.control
op
let amp_ref_ua = i(vref)*1e6
let vbp_unit_ua = i(vunit)*1e6
let r_core = v(replica)/10e-6
let kelvin = v(celsius) + 273.15

* the T/R law and its ratios from the design's netlist are the post step's (meas/bias.py)
let ref_headroom_v = v(vdd) - v(bias)
print amp_ref_ua vbp_unit_ua r_core kelvin ref_headroom_v

* step response of the core loop
let vgate_start = v(xbias.vpc) - 0.03
let iref_op = i(vref)
set iref_op = "$&iref_op"
alterparam vgate_start = $&vgate_start
reset
tran 1n 4u
let deviation = (i(vref) - $iref_op)/(i(vref)[0] - $iref_op)
let core_overshoot_pct = -100*vecmin(deviation)
if core_overshoot_pct lt 0
  let core_overshoot_pct = 0
end
meas tran core_settle_s when deviation=0.05 fall=last
let core_settle_ns = core_settle_s*1e9
print core_overshoot_pct core_settle_ns
.endc
.end
