* order 8 | 4 | 2 | 1 | 0.5 dB from the port: the 8 dB section presents the same input resistance
* in both states, and the two shunt-only arms sit at the output end, where the through loss
* ahead of them hides most of their change of input resistance from the port
.include ../build/att_p5.spice
.include ../build/att_1.spice
.include ../build/att_2.spice
.include ../build/att_4.spice
.include ../build/att_8.spice

.subckt att5 inp inn outp outn b4 b3 b2 bn4 bn3 bn2 bn1 bn0 vss
* holds the rf line at vss for dc
xrdcp inp vss vss rppd w=0.5e-6 l=9.45e-6 m=1 b=0
xrdcn inn vss vss rppd w=0.5e-6 l=9.45e-6 m=1 b=0
x8 inp inn n1p n1n b4 bn4 vss att_8
x4 n1p n1n n2p n2n b3 bn3 vss att_4
x2 n2p n2n outp outn b2 bn2 vss att_2
x1 outp outn bn1 vss att_1
xp5 outp outn bn0 vss att_p5
.ends att5
