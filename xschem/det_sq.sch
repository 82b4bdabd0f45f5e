v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=pinp lab=inp}
C {ipin.sym} -400 -260 0 0 {name=pinn lab=inn}
C {opin.sym} -400 -220 0 0 {name=pout lab=out}
C {ipin.sym} -400 -180 0 0 {name=pibias lab=ibias}
C {iopin.sym} -400 -140 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=pvss lab=vss}
T {step-up network} -300 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=C1 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -330 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -300 -270 0 0 {name=p2 lab=bp}
T {20f, steps the port swing up about 2.2x with L1 at 30 GHz} -260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -150 0 0 {name=C2 model=cap_cmim w=3.65e-6 l=3.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -180 0 0 {name=p3 lab=inn}
C {lab_pin.sym} -300 -120 0 0 {name=p4 lab=bn}
C {coil.sym} -100 -300 0 0 {name=L1 l=340p spiceprefix=X}
C {lab_pin.sym} -100 -330 0 0 {name=p5 lab=bp}
C {lab_pin.sym} -100 -270 0 0 {name=p6 lab=ctr}
T {340p, resonates the 12 bases and C1} -60 -310 0 0 0.2 0.2 {}
C {coil.sym} -100 -150 0 0 {name=L2 l=340p spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=p7 lab=bn}
C {lab_pin.sym} -100 -120 0 0 {name=p8 lab=ctr}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R3 w=2e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 0 {name=p9 lab=ibias}
C {lab_pin.sym} 100 -270 0 0 {name=p10 lab=ctr}
T {500, bias feed into the coils' virtual ground, kept low for settling} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=C3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=p11 lab=ctr}
C {lab_pin.sym} 100 -120 0 0 {name=p12 lab=vss}
T {200f, common-mode bypass} 140 -160 0 0 0.2 0.2 {}
T {detector array, 12 units a side} -300 20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 70 0 0 {name=p13 lab=sum}
C {lab_pin.sym} -320 100 0 0 {name=p14 lab=bp}
C {lab_pin.sym} -280 130 0 0 {name=p15 lab=vss}
C {lab_pin.sym} -280 100 0 0 {name=p16 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 250 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 220 0 0 {name=p17 lab=sum}
C {lab_pin.sym} -320 250 0 0 {name=p18 lab=bn}
C {lab_pin.sym} -280 280 0 0 {name=p19 lab=vss}
C {lab_pin.sym} -280 250 0 0 {name=p20 lab=vss}
C {sg13g2_pr/npn13G2.sym} -210 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -190 70 0 0 {name=p21 lab=sum}
C {lab_pin.sym} -230 100 0 0 {name=p22 lab=bp}
C {lab_pin.sym} -190 130 0 0 {name=p23 lab=vss}
C {lab_pin.sym} -190 100 0 0 {name=p24 lab=vss}
C {sg13g2_pr/npn13G2.sym} -210 250 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -190 220 0 0 {name=p25 lab=sum}
C {lab_pin.sym} -230 250 0 0 {name=p26 lab=bn}
C {lab_pin.sym} -190 280 0 0 {name=p27 lab=vss}
C {lab_pin.sym} -190 250 0 0 {name=p28 lab=vss}
C {sg13g2_pr/npn13G2.sym} -120 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 70 0 0 {name=p29 lab=sum}
C {lab_pin.sym} -140 100 0 0 {name=p30 lab=bp}
C {lab_pin.sym} -100 130 0 0 {name=p31 lab=vss}
C {lab_pin.sym} -100 100 0 0 {name=p32 lab=vss}
C {sg13g2_pr/npn13G2.sym} -120 250 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 220 0 0 {name=p33 lab=sum}
C {lab_pin.sym} -140 250 0 0 {name=p34 lab=bn}
C {lab_pin.sym} -100 280 0 0 {name=p35 lab=vss}
C {lab_pin.sym} -100 250 0 0 {name=p36 lab=vss}
C {sg13g2_pr/npn13G2.sym} -30 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -10 70 0 0 {name=p37 lab=sum}
C {lab_pin.sym} -50 100 0 0 {name=p38 lab=bp}
C {lab_pin.sym} -10 130 0 0 {name=p39 lab=vss}
C {lab_pin.sym} -10 100 0 0 {name=p40 lab=vss}
C {sg13g2_pr/npn13G2.sym} -30 250 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -10 220 0 0 {name=p41 lab=sum}
C {lab_pin.sym} -50 250 0 0 {name=p42 lab=bn}
C {lab_pin.sym} -10 280 0 0 {name=p43 lab=vss}
C {lab_pin.sym} -10 250 0 0 {name=p44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 70 0 0 {name=p45 lab=sum}
C {lab_pin.sym} 40 100 0 0 {name=p46 lab=bp}
C {lab_pin.sym} 80 130 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 80 100 0 0 {name=p48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 250 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 220 0 0 {name=p49 lab=sum}
C {lab_pin.sym} 40 250 0 0 {name=p50 lab=bn}
C {lab_pin.sym} 80 280 0 0 {name=p51 lab=vss}
C {lab_pin.sym} 80 250 0 0 {name=p52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 70 0 0 {name=p53 lab=sum}
C {lab_pin.sym} 130 100 0 0 {name=p54 lab=bp}
C {lab_pin.sym} 170 130 0 0 {name=p55 lab=vss}
C {lab_pin.sym} 170 100 0 0 {name=p56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 250 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 220 0 0 {name=p57 lab=sum}
C {lab_pin.sym} 130 250 0 0 {name=p58 lab=bn}
C {lab_pin.sym} 170 280 0 0 {name=p59 lab=vss}
C {lab_pin.sym} 170 250 0 0 {name=p60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 100 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 70 0 0 {name=p61 lab=sum}
C {lab_pin.sym} 220 100 0 0 {name=p62 lab=bp}
C {lab_pin.sym} 260 130 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 260 100 0 0 {name=p64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 250 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 220 0 0 {name=p65 lab=sum}
C {lab_pin.sym} 220 250 0 0 {name=p66 lab=bn}
C {lab_pin.sym} 260 280 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 260 250 0 0 {name=p68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 330 100 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 350 70 0 0 {name=p69 lab=sum}
C {lab_pin.sym} 310 100 0 0 {name=p70 lab=bp}
C {lab_pin.sym} 350 130 0 0 {name=p71 lab=vss}
C {lab_pin.sym} 350 100 0 0 {name=p72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 330 250 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 350 220 0 0 {name=p73 lab=sum}
C {lab_pin.sym} 310 250 0 0 {name=p74 lab=bn}
C {lab_pin.sym} 350 280 0 0 {name=p75 lab=vss}
C {lab_pin.sym} 350 250 0 0 {name=p76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 100 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 70 0 0 {name=p77 lab=sum}
C {lab_pin.sym} 400 100 0 0 {name=p78 lab=bp}
C {lab_pin.sym} 440 130 0 0 {name=p79 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=p80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 250 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 220 0 0 {name=p81 lab=sum}
C {lab_pin.sym} 400 250 0 0 {name=p82 lab=bn}
C {lab_pin.sym} 440 280 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 440 250 0 0 {name=p84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 510 100 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 530 70 0 0 {name=p85 lab=sum}
C {lab_pin.sym} 490 100 0 0 {name=p86 lab=bp}
C {lab_pin.sym} 530 130 0 0 {name=p87 lab=vss}
C {lab_pin.sym} 530 100 0 0 {name=p88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 510 250 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 530 220 0 0 {name=p89 lab=sum}
C {lab_pin.sym} 490 250 0 0 {name=p90 lab=bn}
C {lab_pin.sym} 530 280 0 0 {name=p91 lab=vss}
C {lab_pin.sym} 530 250 0 0 {name=p92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 100 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 70 0 0 {name=p93 lab=sum}
C {lab_pin.sym} 580 100 0 0 {name=p94 lab=bp}
C {lab_pin.sym} 620 130 0 0 {name=p95 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=p96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 220 0 0 {name=p97 lab=sum}
C {lab_pin.sym} 580 250 0 0 {name=p98 lab=bn}
C {lab_pin.sym} 620 280 0 0 {name=p99 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=p100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 690 100 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 710 70 0 0 {name=p101 lab=sum}
C {lab_pin.sym} 670 100 0 0 {name=p102 lab=bp}
C {lab_pin.sym} 710 130 0 0 {name=p103 lab=vss}
C {lab_pin.sym} 710 100 0 0 {name=p104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 690 250 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 710 220 0 0 {name=p105 lab=sum}
C {lab_pin.sym} 670 250 0 0 {name=p106 lab=bn}
C {lab_pin.sym} 710 280 0 0 {name=p107 lab=vss}
C {lab_pin.sym} 710 250 0 0 {name=p108 lab=vss}
T {unit devices one to an instance, so that the area mismatch averages over 24 draws} -300 330 0 0 0.2 0.2 {}
T {bias reference, 4 uA a unit, shared with the other detector through ibias} -300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 500 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 470 0 0 {name=p109 lab=ibias}
C {lab_pin.sym} -320 500 0 0 {name=p110 lab=ibias}
C {lab_pin.sym} -280 530 0 0 {name=p111 lab=vss}
C {lab_pin.sym} -280 500 0 0 {name=p112 lab=vss}
C {sg13g2_pr/npn13G2.sym} -210 500 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -190 470 0 0 {name=p113 lab=ibias}
C {lab_pin.sym} -230 500 0 0 {name=p114 lab=ibias}
C {lab_pin.sym} -190 530 0 0 {name=p115 lab=vss}
C {lab_pin.sym} -190 500 0 0 {name=p116 lab=vss}
C {sg13g2_pr/npn13G2.sym} -120 500 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -100 470 0 0 {name=p117 lab=ibias}
C {lab_pin.sym} -140 500 0 0 {name=p118 lab=ibias}
C {lab_pin.sym} -100 530 0 0 {name=p119 lab=vss}
C {lab_pin.sym} -100 500 0 0 {name=p120 lab=vss}
C {sg13g2_pr/npn13G2.sym} -30 500 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -10 470 0 0 {name=p121 lab=ibias}
C {lab_pin.sym} -50 500 0 0 {name=p122 lab=ibias}
C {lab_pin.sym} -10 530 0 0 {name=p123 lab=vss}
C {lab_pin.sym} -10 500 0 0 {name=p124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 500 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 470 0 0 {name=p125 lab=ibias}
C {lab_pin.sym} 40 500 0 0 {name=p126 lab=ibias}
C {lab_pin.sym} 80 530 0 0 {name=p127 lab=vss}
C {lab_pin.sym} 80 500 0 0 {name=p128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 500 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 470 0 0 {name=p129 lab=ibias}
C {lab_pin.sym} 130 500 0 0 {name=p130 lab=ibias}
C {lab_pin.sym} 170 530 0 0 {name=p131 lab=vss}
C {lab_pin.sym} 170 500 0 0 {name=p132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 500 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 470 0 0 {name=p133 lab=ibias}
C {lab_pin.sym} 220 500 0 0 {name=p134 lab=ibias}
C {lab_pin.sym} 260 530 0 0 {name=p135 lab=vss}
C {lab_pin.sym} 260 500 0 0 {name=p136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 330 500 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 350 470 0 0 {name=p137 lab=ibias}
C {lab_pin.sym} 310 500 0 0 {name=p138 lab=ibias}
C {lab_pin.sym} 350 530 0 0 {name=p139 lab=vss}
C {lab_pin.sym} 350 500 0 0 {name=p140 lab=vss}
T {load and filter} 900 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R1 w=2e-6 l=16.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=p141 lab=vdd}
C {lab_pin.sym} 900 -270 0 0 {name=p142 lab=col}
T {2.2k, about 0.35 V drop at -20 dBm} 940 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=R2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -330 0 0 {name=p143 lab=col}
C {lab_pin.sym} 1100 -270 0 0 {name=p144 lab=out}
T {2k} 1140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=C4 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 0 {name=p145 lab=out}
C {lab_pin.sym} 1100 -120 0 0 {name=p146 lab=vss}
T {300f} 1140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M1 l=0.13e-6 w=20e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=p147 lab=col}
C {lab_pin.sym} 1280 -300 0 0 {name=p148 lab=vdd}
C {lab_pin.sym} 1320 -270 0 0 {name=p149 lab=sum}
C {lab_pin.sym} 1320 -300 0 0 {name=p150 lab=vss}
T {cascode, keeps the array's collectors still so that their Cbc does not pull the bases} 1340 -310 0 0 0.2 0.2 {}
T {wire estimates} 900 -60 0 0 0.2 0.2 {}
C {capa.sym} 900 20 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 900 -10 0 0 {name=p151 lab=inp}
C {lab_pin.sym} 900 50 0 0 {name=p152 lab=vss}
C {capa.sym} 980 20 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 980 -10 0 0 {name=p153 lab=inn}
C {lab_pin.sym} 980 50 0 0 {name=p154 lab=vss}
C {capa.sym} 1060 20 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 1060 -10 0 0 {name=p155 lab=bp}
C {lab_pin.sym} 1060 50 0 0 {name=p156 lab=vss}
C {capa.sym} 1140 20 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 1140 -10 0 0 {name=p157 lab=bn}
C {lab_pin.sym} 1140 50 0 0 {name=p158 lab=vss}
C {capa.sym} 1220 20 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} 1220 -10 0 0 {name=p159 lab=sum}
C {lab_pin.sym} 1220 50 0 0 {name=p160 lab=vss}
C {capa.sym} 1300 20 0 0 {name=C10 m=1 value=5f}
C {lab_pin.sym} 1300 -10 0 0 {name=p161 lab=out}
C {lab_pin.sym} 1300 50 0 0 {name=p162 lab=vss}
