* attenuator and amplifier core, the drawn part of the signal path
.include att5.spice

.subckt vga_core inp inn outp outn b4 b3 b2 bn4 bn3 bn2 bn1 bn0 basep basen collp colln bias vdd vss
xatt inp inn midp midn b4 b3 b2 bn4 bn3 bn2 bn1 bn0 vss att5
xamp midp midn basep basen collp colln outp outn bias vdd vss amp_pair
.ends vga_core
