* order 2 | 0.5 | 8 | 1 | 4 dB: the two shunt-only sections never sit side by side, so their
* reflections neither add nor pull each other's step, and the 8 dB section with the largest
* switch capacitance stays away from the port and the amplifier
.include ../build/att_p5.spice
.include ../build/att_1.spice
.include ../build/att_2.spice
.include ../build/att_4.spice
.include ../build/att_8.spice

.subckt att5 inp inn outp outn b4 b3 b2 b1 b0 bn4 bn3 bn2 bn1 bn0 vss
* holds the rf line at vss for dc
xrdcp inp vss vss rppd w=0.5e-6 l=9.45e-6 m=1 b=0
xrdcn inn vss vss rppd w=0.5e-6 l=9.45e-6 m=1 b=0
x2 inp inn n1p n1n b2 bn2 vss att_2
xp5 n1p n1n n2p n2n b0 bn0 vss att_p5
x8 n2p n2n n3p n3n b4 bn4 vss att_8
x1 n3p n3n n4p n4n b1 bn1 vss att_1
x4 n4p n4n outp outn b3 bn3 vss att_4
.ends att5
