* shunt coils of the amplifier pair and their common-mode damping
.include coil.spice

.subckt amp_coils bp bn cp cn bias vdd vss
* values tuned on the extracted core, whose wiring loads both nodes
xlbp bp nb coil l=120p
xlbn bn nb coil l=120p
xlcp cp nc coil l=200p
xlcn cn nc coil l=200p

* the next stage leaves the common mode open, so both centre taps are fed through rppd,
* about 72 ohm at the base tap and 8 ohm at the collector tap
xr1 nb bias vss rppd w=4u l=0.84u b=0 m=1
* the collector feed drops only 0.08 V at 9.9 mA, because at 1.14 V and 95 c the pair's gain
* still rises with its collector voltage
xr2 nc vdd vss rppd w=40u l=0.9u b=0 m=1

* base tap damping
* the cross-coupled caps add to cbc in common mode and leave that mode short of mu near 30 ghz
* about 14 ohm in series with 150 ff to vss load the common mode alone, because the tap is a virtual ground differentially
xr3 nb nd vss rppd w=20u l=0.84u b=0 m=1
xc1 nd vss cap_cmim w=10u l=10u m=1
.ends amp_coils
