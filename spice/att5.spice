.include ../build/att_p5.spice
.include ../build/att_1.spice
.include ../build/att_2.spice
.include ../build/att_4.spice
.include ../build/att_8.spice

.subckt att5 inp inn outp outn b4 b3 b2 bn4 bn3 bn2 bn1 bn0 vss
* holds the rf line at vss for dc
xrdcp inp vss vss rppd w=0.5e-6 l=9.45e-6 m=1 b=0
xrdcn inn vss vss rppd w=0.5e-6 l=9.45e-6 m=1 b=0
* the 8 dB section keeps its input resistance in both states, so it faces the port
* the shunt-only arms go last, where the loss ahead hides their change of input resistance
x8 inp inn n1p n1n b4 bn4 vss att_8
x4 n1p n1n n2p n2n b3 bn3 vss att_4
x2 n2p n2n outp outn b2 bn2 vss att_2
x1 outp outn bn1 vss att_1
xp5 outp outn bn0 vss att_p5
.ends att5
