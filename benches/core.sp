vga_core alone at 30 ghz: attenuator and amplifier between 100 ohm differential ports
.include ../spice/amp_coils.spice
.include ../build/bias_ptat.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}
* switch gates held by the code, as the drivers leave them
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vbn4 bn4 0 0
vbn3 bn3 0 0
vbn2 bn2 0 0
vbn1 bn1 0 0
vbn0 bn0 0 0

xcore inp inn outp outn b4 b3 b2 bn4 bn3 bn2 bn1 bn0 basep basen collp colln bias vdd 0 vga_core
xcoils basep basen collp colln bias vdd 0 amp_coils
xbias vdd 0 bias vbp bias_ptat
* the operating point can miss the bias core at ff_hot without a start near it
.nodeset v(xbias.vpc)=0.6

* 1 v of differential emf from 50 ohm a side into 50 ohm a side
vsource_p emf_p 0 dc 0 ac 0.5
vsource_n emf_n 0 dc 0 ac 0.5 180
rsource_p emf_p inp 50
rsource_n emf_n inn 50
rload_p outp 0 50
rload_n outn 0 50

.control
set name = top
foreach code 31 0
  let level = (floor($code / 16) - 2 * floor($code / 32)) * supply
  alter vb4 dc = $&level
  let level = supply - level
  alter vbn4 dc = $&level
  let level = (floor($code / 8) - 2 * floor($code / 16)) * supply
  alter vb3 dc = $&level
  let level = supply - level
  alter vbn3 dc = $&level
  let level = (floor($code / 4) - 2 * floor($code / 8)) * supply
  alter vb2 dc = $&level
  let level = supply - level
  alter vbn2 dc = $&level
  let level = supply - (floor($code / 2) - 2 * floor($code / 4)) * supply
  alter vbn1 dc = $&level
  let level = supply - (floor($code / 1) - 2 * floor($code / 2)) * supply
  alter vbn0 dc = $&level
  ac lin 1 30g 30g
  let gain = db(2 * (v(outp) - v(outn)))
  echo "core_{$name}_db = $&gain"
  set name = low
end
.endc
.end
