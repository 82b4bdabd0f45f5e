bias start-up from a supply ramp
.include ../spice/amp_coils.spice
.param tramp=10n

vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply supply vdd 0.2
xbias vdd 0 iamp idet idet icmp bias_ptat
vref iamp bias 0
xamp inp inn bp bn cp cn outp outn bias vdd 0 amp_pair
xcoils bp bn cp cn bias vdd 0 amp_coils
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50

* the detectors and the preamplifier on their outputs, as in the channel
xdet_in det_inp det_inn det_in idet vdd 0 det_sq
xdet_out det_outp det_outn det_out idet vdd 0 det_sq
rdet_inp det_inp 0 25
rdet_inn det_inn 0 25
rdet_outp det_outp 0 25
rdet_outn det_outn 0 25
xpre det_in det_out pre_p pre_n icmp vdd 0 cmp_pre

* steers the operating point into the biased state, the reference for settling
.nodeset v(xbias.gate_n)=0.27

.control
op
let iwant = i(vref)
* a reference of less than 1 uA means the forced state does not exist either
if iwant < 1e-6
  let iwant = 1e-6
end
set iwant = "$&iwant"
let amp_ref_op_ma = iwant*1e3
let supply_op = v(vdd)
print amp_ref_op_ma supply_op

* settle_us is the time after the ramp's end until the reference current
* stays within 5 % of the intended one, or the whole run if it never does
foreach ramp 10e-9 100e-6
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 10e-6
  tran 2n $&tstop 0 20n
  let deviation = abs(i(vref)/$iwant - 1)
  let outside = deviation gt 0.05
  let tlast = vecmax(time*outside)
  let settle_us = (tlast - $ramp)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  print settle_us
end
.endc
.end
