bias start-up from a supply ramp
.include ../spice/amp_coils.spice
.include ../spice/sense.spice
.param tramp=10n

vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply supply vdd 0.2
xbias vdd 0 iamp vbp bias_ptat
vref iamp bias 0
* the drawn core carries the amplifier, its switch gates at 0 v
xcore inp inn outp outn 0 0 0 0 0 0 0 0 bp bn cp cn bias vdd 0 vga_core
xcoils bp bn cp cn bias vdd 0 amp_coils
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50

* the sensing chain on vbp, as in the channel, with its clock held low
* the pad in its state for codes 16 and up, which hold the typical settled code
xsense inp inn outp outn clk cmp_out sense_en 0 vbp vdd 0 sense
vclk clk_source 0 0
rclk clk_source clk 50
* asleep, as reset holds sense_en low at power-up
vsense sense_source 0 0
rsense sense_source sense_en 50

.control
op
let iwant = i(vref)
* a reference of less than 1 uA means that no biased state was found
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
  tran 2n $&tstop 0 20n uic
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
