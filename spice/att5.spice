* att5: the 5-bit differential step attenuator, 0.5 dB steps over 15.5 dB
* Code bit i = 1 switches section i out (b = vdd turns the bypass on and the shunt arms off),
* so code 31 is the top gain and code 0 is 15.5 dB lower.
*
* Order, input to output: 2 | 0.5 | 8 | 1 | 4 dB.
* The 0.5 and 1 dB sections are shunt arms with no series element, so they are the two
* unmatched sections; each sits between two matched pi sections, never next to the other,
* which keeps their reflections from adding and from pulling each other's step. The 8 dB
* section, whose bypass switches carry the most capacitance, sits in the middle, away from
* both the port and the amplifier input.
.include ../build/att_p5.spice
.include ../build/att_1.spice
.include ../build/att_2.spice
.include ../build/att_4.spice
.include ../build/att_8.spice

.subckt att5 inp inn outp outn b4 b3 b2 b1 b0 bn4 bn3 bn2 bn1 bn0 vss
* 5 kohm rppd from each input pin to vss: holds the RF line at vss for DC
xrdcp inp vss vss rppd w=0.5e-6 l=9.45e-6 m=1 b=0
xrdcn inn vss vss rppd w=0.5e-6 l=9.45e-6 m=1 b=0
x2 inp inn n1p n1n b2 bn2 vss att_2
xp5 n1p n1n n2p n2n b0 bn0 vss att_p5
x8 n2p n2n n3p n3n b4 bn4 vss att_8
x1 n3p n3n n4p n4n b1 bn1 vss att_1
x4 n4p n4n outp outn b3 bn3 vss att_4
.ends att5
