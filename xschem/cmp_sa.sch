v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=pinp lab=inp}
C {ipin.sym} -600 -260 0 0 {name=pinn lab=inn}
C {ipin.sym} -600 -220 0 0 {name=pclk lab=clk}
C {opin.sym} -600 -180 0 0 {name=pout lab=out}
C {ipin.sym} -600 -140 0 0 {name=psense lab=sense_en}
C {iopin.sym} -600 -100 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=pvss lab=vss}
T {clock nor, evaluation while clk is low and sense_en high} -500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M1 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=p1 lab=mid}
C {lab_pin.sym} -420 -300 0 0 {name=p2 lab=clk}
C {lab_pin.sym} -380 -270 0 0 {name=p3 lab=ck}
C {lab_pin.sym} -380 -300 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=M2 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -180 0 0 {name=p5 lab=ck}
C {lab_pin.sym} -420 -150 0 0 {name=p6 lab=clk}
C {lab_pin.sym} -380 -120 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -380 -150 0 0 {name=p8 lab=vss}
T {strongarm} -200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13e-6 w=4e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p9 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=p10 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 50 0 0 {name=M4 l=0.2e-6 w=6e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 20 0 0 {name=p13 lab=x1}
C {lab_pin.sym} -170 50 0 0 {name=p14 lab=inp}
C {lab_pin.sym} -130 80 0 0 {name=p15 lab=tail}
C {lab_pin.sym} -130 50 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 50 0 0 {name=M5 l=0.2e-6 w=6e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 20 0 0 {name=p17 lab=x2}
C {lab_pin.sym} 130 50 0 0 {name=p18 lab=inn}
C {lab_pin.sym} 170 80 0 0 {name=p19 lab=tail}
C {lab_pin.sym} 170 50 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -100 0 0 {name=M6 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 0 {name=p21 lab=o1}
C {lab_pin.sym} -170 -100 0 0 {name=p22 lab=o2}
C {lab_pin.sym} -130 -70 0 0 {name=p23 lab=x1}
C {lab_pin.sym} -130 -100 0 0 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -100 0 0 {name=M7 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=p25 lab=o2}
C {lab_pin.sym} 130 -100 0 0 {name=p26 lab=o1}
C {lab_pin.sym} 170 -70 0 0 {name=p27 lab=x2}
C {lab_pin.sym} 170 -100 0 0 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -250 0 0 {name=M8 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -280 0 0 {name=p29 lab=vdd}
C {lab_pin.sym} -170 -250 0 0 {name=p30 lab=o2}
C {lab_pin.sym} -130 -220 0 0 {name=p31 lab=o1}
C {lab_pin.sym} -130 -250 0 0 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -250 0 0 {name=M9 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -280 0 0 {name=p33 lab=vdd}
C {lab_pin.sym} 130 -250 0 0 {name=p34 lab=o1}
C {lab_pin.sym} 170 -220 0 0 {name=p35 lab=o2}
C {lab_pin.sym} 170 -250 0 0 {name=p36 lab=vdd}
T {precharge} 300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M10 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=p37 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=p38 lab=ck}
C {lab_pin.sym} 420 -220 0 0 {name=p39 lab=o1}
C {lab_pin.sym} 420 -250 0 0 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -250 0 0 {name=M11 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -280 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 530 -250 0 0 {name=p42 lab=ck}
C {lab_pin.sym} 570 -220 0 0 {name=p43 lab=o2}
C {lab_pin.sym} 570 -250 0 0 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M12 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=p45 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=p46 lab=ck}
C {lab_pin.sym} 420 -70 0 0 {name=p47 lab=x1}
C {lab_pin.sym} 420 -100 0 0 {name=p48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -100 0 0 {name=M13 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -130 0 0 {name=p49 lab=vdd}
C {lab_pin.sym} 530 -100 0 0 {name=p50 lab=ck}
C {lab_pin.sym} 570 -70 0 0 {name=p51 lab=x2}
C {lab_pin.sym} 570 -100 0 0 {name=p52 lab=vdd}
T {buffers, equal loads on o1 and o2 whatever the latch state} 800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=M14 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=p53 lab=vdd}
C {lab_pin.sym} 780 -250 0 0 {name=p54 lab=o1}
C {lab_pin.sym} 820 -220 0 0 {name=p55 lab=s1}
C {lab_pin.sym} 820 -250 0 0 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M15 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=p57 lab=s1}
C {lab_pin.sym} 780 -100 0 0 {name=p58 lab=o1}
C {lab_pin.sym} 820 -70 0 0 {name=p59 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -250 0 0 {name=M16 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -280 0 0 {name=p61 lab=vdd}
C {lab_pin.sym} 930 -250 0 0 {name=p62 lab=o2}
C {lab_pin.sym} 970 -220 0 0 {name=p63 lab=r1}
C {lab_pin.sym} 970 -250 0 0 {name=p64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -100 0 0 {name=M17 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -130 0 0 {name=p65 lab=r1}
C {lab_pin.sym} 930 -100 0 0 {name=p66 lab=o2}
C {lab_pin.sym} 970 -70 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 970 -100 0 0 {name=p68 lab=vss}
T {nor sr latch, s1 high sets out} 1150 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -250 0 0 {name=M18 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -280 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 1130 -250 0 0 {name=p70 lab=r1}
C {lab_pin.sym} 1170 -220 0 0 {name=p71 lab=n1}
C {lab_pin.sym} 1170 -250 0 0 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -100 0 0 {name=M19 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -130 0 0 {name=p73 lab=n1}
C {lab_pin.sym} 1130 -100 0 0 {name=p74 lab=outb}
C {lab_pin.sym} 1170 -70 0 0 {name=p75 lab=out}
C {lab_pin.sym} 1170 -100 0 0 {name=p76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 50 0 0 {name=M20 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 20 0 0 {name=p77 lab=out}
C {lab_pin.sym} 1130 50 0 0 {name=p78 lab=r1}
C {lab_pin.sym} 1170 80 0 0 {name=p79 lab=vss}
C {lab_pin.sym} 1170 50 0 0 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 50 0 0 {name=M21 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 20 0 0 {name=p81 lab=out}
C {lab_pin.sym} 1280 50 0 0 {name=p82 lab=outb}
C {lab_pin.sym} 1320 80 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 1320 50 0 0 {name=p84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -250 0 0 {name=M22 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -280 0 0 {name=p85 lab=vdd}
C {lab_pin.sym} 1430 -250 0 0 {name=p86 lab=s1}
C {lab_pin.sym} 1470 -220 0 0 {name=p87 lab=n2}
C {lab_pin.sym} 1470 -250 0 0 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -100 0 0 {name=M23 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -130 0 0 {name=p89 lab=n2}
C {lab_pin.sym} 1430 -100 0 0 {name=p90 lab=out}
C {lab_pin.sym} 1470 -70 0 0 {name=p91 lab=outb}
C {lab_pin.sym} 1470 -100 0 0 {name=p92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 50 0 0 {name=M24 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 20 0 0 {name=p93 lab=outb}
C {lab_pin.sym} 1430 50 0 0 {name=p94 lab=s1}
C {lab_pin.sym} 1470 80 0 0 {name=p95 lab=vss}
C {lab_pin.sym} 1470 50 0 0 {name=p96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 50 0 0 {name=M25 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 0 {name=p97 lab=outb}
C {lab_pin.sym} 1580 50 0 0 {name=p98 lab=out}
C {lab_pin.sym} 1620 80 0 0 {name=p99 lab=vss}
C {lab_pin.sym} 1620 50 0 0 {name=p100 lab=vss}
T {wire estimates} 800 200 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 800 270 0 0 {name=p101 lab=inp}
C {lab_pin.sym} 800 330 0 0 {name=p102 lab=vss}
C {capa.sym} 880 300 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 880 270 0 0 {name=p103 lab=inn}
C {lab_pin.sym} 880 330 0 0 {name=p104 lab=vss}
C {capa.sym} 960 300 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 960 270 0 0 {name=p105 lab=o1}
C {lab_pin.sym} 960 330 0 0 {name=p106 lab=vss}
C {capa.sym} 1040 300 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 1040 270 0 0 {name=p107 lab=o2}
C {lab_pin.sym} 1040 330 0 0 {name=p108 lab=vss}
C {capa.sym} 1120 300 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1120 270 0 0 {name=p109 lab=out}
C {lab_pin.sym} 1120 330 0 0 {name=p110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=M26 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 0 {name=s1 lab=vdd}
C {lab_pin.sym} -420 -600 0 0 {name=s2 lab=sleep}
C {lab_pin.sym} -380 -570 0 0 {name=s3 lab=mid}
C {lab_pin.sym} -380 -600 0 0 {name=s4 lab=vdd}
T {4u, since two in series must raise ck as fast as one 2u device} -360 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -150 0 0 {name=M27 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -180 0 0 {name=s5 lab=ck}
C {lab_pin.sym} -270 -150 0 0 {name=s6 lab=sleep}
C {lab_pin.sym} -230 -120 0 0 {name=s7 lab=vss}
C {lab_pin.sym} -230 -150 0 0 {name=s8 lab=vss}
T {sleep, holds the latch in precharge and out at its last decision} -500 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -800 0 0 {name=M28 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=s9 lab=vdd}
C {lab_pin.sym} -420 -800 0 0 {name=s10 lab=sense_en}
C {lab_pin.sym} -380 -770 0 0 {name=s11 lab=sleep}
C {lab_pin.sym} -380 -800 0 0 {name=s12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -800 0 0 {name=M29 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -830 0 0 {name=s13 lab=sleep}
C {lab_pin.sym} -270 -800 0 0 {name=s14 lab=sense_en}
C {lab_pin.sym} -230 -770 0 0 {name=s15 lab=vss}
C {lab_pin.sym} -230 -800 0 0 {name=s16 lab=vss}
