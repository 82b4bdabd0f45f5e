* shunt coils of the amplifier pair and their common-mode damping
.include coil.spice

.subckt amp_coils bp bn cp cn bias vdd vss
xlbp bp nb coil l=172p
xlbn bn nb coil l=172p
xlcp cp nc coil l=195p
xlcn cn nc coil l=195p

* the next stage leaves common mode open, so both centre taps are fed through rppd
xr1 nb bias vss rppd w=2u l=1.13u b=0 m=1
* 10 mA flows here: 7 ohm keeps the collectors within 70 mV of vdd
xr2 nc vdd vss rppd w=40u l=0.75u b=0 m=1
.ends amp_coils
