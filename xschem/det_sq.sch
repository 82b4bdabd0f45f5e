v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=pin0 lab=inp}
C {ipin.sym} -600 -260 0 0 {name=pin1 lab=inn}
C {opin.sym} -600 -220 0 0 {name=pin2 lab=out}
C {iopin.sym} -600 -180 0 0 {name=pin3 lab=ref}
C {ipin.sym} -600 -140 0 0 {name=pin4 lab=vbp}
C {ipin.sym} -600 -100 0 0 {name=pin7 lab=sense_en}
C {iopin.sym} -600 -60 0 0 {name=pin5 lab=vdd}
C {iopin.sym} -600 -20 0 0 {name=pin6 lab=vss}
T {coupling and base feed} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -320 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -350 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -300 -290 0 0 {name=p2 lab=bp}
T {200f, five times the bases} -260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -320 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -350 0 0 {name=p3 lab=inn}
C {lab_pin.sym} 150 -290 0 0 {name=p4 lab=bn}
C {sg13g2_pr/rppd.sym} 600 -320 0 0 {name=R1 w=2e-6 l=15.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -350 0 0 {name=p5 lab=ref}
C {lab_pin.sym} 600 -290 0 0 {name=p6 lab=bp}
T {2k from the shared reference. Kept low, because with 15k the outputs took 36 ns to settle after a level step at ff_cold. It also damps the buffer's tuned load} 640 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 -320 0 0 {name=R2 w=2e-6 l=15.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -350 0 0 {name=p7 lab=ref}
C {lab_pin.sym} 1050 -290 0 0 {name=p8 lab=bn}
T {square-law units, four a side} -300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -30 0 0 {name=p9 lab=out}
C {lab_pin.sym} -320 0 0 0 {name=p10 lab=bp}
C {lab_pin.sym} -280 30 0 0 {name=p11 lab=vss}
C {lab_pin.sym} -280 0 0 0 {name=p12 lab=vss}
T {eight units, one to an instance, so the area draws average} -260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 -30 0 0 {name=p13 lab=out}
C {lab_pin.sym} 130 0 0 0 {name=p14 lab=bp}
C {lab_pin.sym} 170 30 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 170 0 0 0 {name=p16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=p17 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=p18 lab=bp}
C {lab_pin.sym} 620 30 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=p20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1050 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1070 -30 0 0 {name=p21 lab=out}
C {lab_pin.sym} 1030 0 0 0 {name=p22 lab=bp}
C {lab_pin.sym} 1070 30 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 1070 0 0 0 {name=p24 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 180 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 150 0 0 {name=p25 lab=out}
C {lab_pin.sym} -320 180 0 0 {name=p26 lab=bn}
C {lab_pin.sym} -280 210 0 0 {name=p27 lab=vss}
C {lab_pin.sym} -280 180 0 0 {name=p28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 180 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 150 0 0 {name=p29 lab=out}
C {lab_pin.sym} 130 180 0 0 {name=p30 lab=bn}
C {lab_pin.sym} 170 210 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 170 180 0 0 {name=p32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 180 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 150 0 0 {name=p33 lab=out}
C {lab_pin.sym} 580 180 0 0 {name=p34 lab=bn}
C {lab_pin.sym} 620 210 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 620 180 0 0 {name=p36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1050 180 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1070 150 0 0 {name=p37 lab=out}
C {lab_pin.sym} 1030 180 0 0 {name=p38 lab=bn}
C {lab_pin.sym} 1070 210 0 0 {name=p39 lab=vss}
C {lab_pin.sym} 1070 180 0 0 {name=p40 lab=vss}
T {load and filter} -300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 500 0 0 {name=R3 w=5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 470 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} -300 530 0 0 {name=p42 lab=out}
T {3.75k, 3k with R4 sets the slope; wide, since the ratio to R4 sets the level} -260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 500 0 0 {name=R4 w=5e-6 l=288e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 470 0 0 {name=p43 lab=out}
C {lab_pin.sym} 150 530 0 0 {name=p44 lab=sink}
T {15k, holds out near 0.8 vdd for the preamplifier} 190 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C3 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=p45 lab=out}
C {lab_pin.sym} 600 530 0 0 {name=p46 lab=vss}
T {120f, with the load resistors and the preamplifier gates 2 ns} 640 490 0 0 0.2 0.2 {}
T {reference, shared by both detectors so that its mismatch is common} -300 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 820 0 0 {name=M1 l=1e-6 w=16e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 850 0 0 {name=p47 lab=ref}
C {lab_pin.sym} -320 820 0 0 {name=p48 lab=vbp}
C {lab_pin.sym} -280 790 0 0 {name=p49 lab=vdd}
C {lab_pin.sym} -280 820 0 0 {name=p50 lab=vdd}
T {20 uA, four fingers of the line unit} -260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 820 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 170 790 0 0 {name=p51 lab=ref}
C {lab_pin.sym} 130 820 0 0 {name=p52 lab=ref}
C {lab_pin.sym} 170 850 0 0 {name=p53 lab=vss}
C {lab_pin.sym} 170 820 0 0 {name=p54 lab=vss}
T {32 emitters with Q10 to Q12, the units at 0.6 uA} 190 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 820 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 790 0 0 {name=p55 lab=ref}
C {lab_pin.sym} 600 850 0 0 {name=p56 lab=vss}
T {150f, rf ground for the base feeds} 640 810 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 960 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 170 930 0 0 {name=p67 lab=ref}
C {lab_pin.sym} 130 960 0 0 {name=p68 lab=ref}
C {lab_pin.sym} 170 990 0 0 {name=p69 lab=vss}
C {lab_pin.sym} 170 960 0 0 {name=p70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 960 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 930 0 0 {name=p71 lab=ref}
C {lab_pin.sym} 580 960 0 0 {name=p72 lab=ref}
C {lab_pin.sym} 620 990 0 0 {name=p73 lab=vss}
C {lab_pin.sym} 620 960 0 0 {name=p74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1050 960 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1070 930 0 0 {name=p75 lab=ref}
C {lab_pin.sym} 1030 960 0 0 {name=p76 lab=ref}
C {lab_pin.sym} 1070 990 0 0 {name=p77 lab=vss}
C {lab_pin.sym} 1070 960 0 0 {name=p78 lab=vss}
T {wire estimates} -300 1060 0 0 0.2 0.2 {}
C {capa.sym} -300 1140 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} -300 1110 0 0 {name=p57 lab=inp}
C {lab_pin.sym} -300 1170 0 0 {name=p58 lab=vss}
C {capa.sym} 150 1140 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 150 1110 0 0 {name=p59 lab=inn}
C {lab_pin.sym} 150 1170 0 0 {name=p60 lab=vss}
C {capa.sym} 600 1140 0 0 {name=C7 m=1 value=4f}
C {lab_pin.sym} 600 1110 0 0 {name=p61 lab=bp}
C {lab_pin.sym} 600 1170 0 0 {name=p62 lab=vss}
C {capa.sym} 1050 1140 0 0 {name=C8 m=1 value=4f}
C {lab_pin.sym} 1050 1110 0 0 {name=p63 lab=bn}
C {lab_pin.sym} 1050 1170 0 0 {name=p64 lab=vss}
C {capa.sym} -300 1320 0 0 {name=C9 m=1 value=5f}
C {lab_pin.sym} -300 1290 0 0 {name=p65 lab=out}
C {lab_pin.sym} -300 1350 0 0 {name=p66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 500 0 0 {name=M2 l=0.13e-6 w=8e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 470 0 0 {name=s1 lab=sink}
C {lab_pin.sym} 1030 500 0 0 {name=s2 lab=sense_en}
C {lab_pin.sym} 1070 530 0 0 {name=s3 lab=vss}
C {lab_pin.sym} 1070 500 0 0 {name=s4 lab=vss}
T {sleep switch, 80 ohm under the 15k, so out rests at vdd asleep} 1090 490 0 0 0.2 0.2 {}
