v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=pin0 lab=inp}
C {ipin.sym} -600 -260 0 0 {name=pin1 lab=inn}
C {opin.sym} -600 -220 0 0 {name=pin2 lab=outp}
C {opin.sym} -600 -180 0 0 {name=pin3 lab=outn}
C {iopin.sym} -600 -140 0 0 {name=pin4 lab=nb}
C {ipin.sym} -600 -100 0 0 {name=pin5 lab=vbp}
C {ipin.sym} -600 -60 0 0 {name=pin8 lab=sense_en}
C {iopin.sym} -600 -20 0 0 {name=pin6 lab=vdd}
C {iopin.sym} -600 20 0 0 {name=pin7 lab=vss}
T {input followers, high impedance to the port or the pad} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -320 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -350 0 0 {name=p5 lab=inp}
C {lab_pin.sym} 600 -290 0 0 {name=p6 lab=fp}
T {300f, large against the follower input} 640 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -320 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -350 0 0 {name=p7 lab=inn}
C {lab_pin.sym} 1050 -290 0 0 {name=p8 lab=fn}
C {sg13g2_pr/rppd.sym} -300 -140 0 0 {name=R1 w=0.5e-6 l=15.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -170 0 0 {name=p9 lab=wake}
C {lab_pin.sym} -300 -110 0 0 {name=p10 lab=fp}
T {8k from wake; little load on the port} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -140 0 0 {name=R2 w=0.5e-6 l=15.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -170 0 0 {name=p11 lab=wake}
C {lab_pin.sym} 150 -110 0 0 {name=p12 lab=fn}
C {sg13g2_pr/npn13G2.sym} 600 -140 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -170 0 0 {name=p13 lab=vdd}
C {lab_pin.sym} 580 -140 0 0 {name=p14 lab=qp}
C {lab_pin.sym} 620 -110 0 0 {name=p15 lab=sp}
C {lab_pin.sym} 620 -140 0 0 {name=p16 lab=vss}
T {one unit, about 2 fF from base to collector} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1050 -140 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1070 -170 0 0 {name=p17 lab=vdd}
C {lab_pin.sym} 1030 -140 0 0 {name=p18 lab=qn}
C {lab_pin.sym} 1070 -110 0 0 {name=p19 lab=sn}
C {lab_pin.sym} 1070 -140 0 0 {name=p20 lab=vss}
C {sg13g2_pr/rppd.sym} -300 40 0 0 {name=R14 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 10 0 0 {name=p21 lab=sp}
C {lab_pin.sym} -300 70 0 0 {name=p23 lab=vss}
T {0.4 mA through a resistor. A wide nmos sink loaded sp, and the gain then followed the base-collector mismatch of the gain stage} -260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 40 0 0 {name=R15 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 10 0 0 {name=p25 lab=sn}
C {lab_pin.sym} 150 70 0 0 {name=p27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 0 {name=C3 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 10 0 0 {name=p29 lab=sp}
C {lab_pin.sym} 600 70 0 0 {name=p30 lab=bp}
T {220f coupling into the gain stage} 640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 40 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 10 0 0 {name=p31 lab=sn}
C {lab_pin.sym} 1050 70 0 0 {name=p32 lab=bn}
T {gain stage} -300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 360 0 0 {name=R3 w=0.5e-6 l=15.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 330 0 0 {name=p33 lab=wake}
C {lab_pin.sym} -300 390 0 0 {name=p34 lab=bp}
T {8k from wake, base at vdd so the tail sits above vss} -260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 360 0 0 {name=R4 w=0.5e-6 l=15.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 330 0 0 {name=p35 lab=wake}
C {lab_pin.sym} 150 390 0 0 {name=p36 lab=bn}
C {sg13g2_pr/npn13G2.sym} 600 360 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 330 0 0 {name=p37 lab=outp}
C {lab_pin.sym} 580 360 0 0 {name=p38 lab=bp}
C {lab_pin.sym} 620 390 0 0 {name=p39 lab=e3}
C {lab_pin.sym} 620 360 0 0 {name=p40 lab=vss}
T {two units a side, so their emitter resistance averages} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1050 360 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1070 330 0 0 {name=p41 lab=outp}
C {lab_pin.sym} 1030 360 0 0 {name=p42 lab=bp}
C {lab_pin.sym} 1070 390 0 0 {name=p43 lab=e4}
C {lab_pin.sym} 1070 360 0 0 {name=p44 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 540 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 510 0 0 {name=p45 lab=outn}
C {lab_pin.sym} -320 540 0 0 {name=p46 lab=bn}
C {lab_pin.sym} -280 570 0 0 {name=p47 lab=e5}
C {lab_pin.sym} -280 540 0 0 {name=p48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 540 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 510 0 0 {name=p49 lab=outn}
C {lab_pin.sym} 130 540 0 0 {name=p50 lab=bn}
C {lab_pin.sym} 170 570 0 0 {name=p51 lab=e6}
C {lab_pin.sym} 170 540 0 0 {name=p52 lab=vss}
C {sg13g2_pr/rppd.sym} 600 540 0 0 {name=R5 w=8e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 510 0 0 {name=p53 lab=e3}
C {lab_pin.sym} 600 570 0 0 {name=p54 lab=tail}
T {70, degeneration} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 540 0 0 {name=R6 w=8e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 510 0 0 {name=p55 lab=e4}
C {lab_pin.sym} 1050 570 0 0 {name=p56 lab=tail}
C {sg13g2_pr/rppd.sym} -300 720 0 0 {name=R7 w=8e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 690 0 0 {name=p57 lab=e5}
C {lab_pin.sym} -300 750 0 0 {name=p58 lab=tail}
C {sg13g2_pr/rppd.sym} 150 720 0 0 {name=R8 w=8e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 690 0 0 {name=p59 lab=e6}
C {lab_pin.sym} 150 750 0 0 {name=p60 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=M3 l=0.5e-6 w=180e-6 ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=p61 lab=tail}
C {lab_pin.sym} 580 720 0 0 {name=p62 lab=nb}
C {lab_pin.sym} 620 750 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=p64 lab=vss}
T {0.9 mA tail, wide for 0.15 V at ss_cold} 640 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 720 0 0 {name=C5 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 690 0 0 {name=p65 lab=outp}
C {lab_pin.sym} 1050 750 0 0 {name=p66 lab=bn}
T {3.6f, cancels the two base-collector capacitances} 1090 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 900 0 0 {name=C6 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 870 0 0 {name=p67 lab=outn}
C {lab_pin.sym} -300 930 0 0 {name=p68 lab=bp}
T {tuned load, resonant with the detector bases near 30 GHz} -300 1140 0 0 0.2 0.2 {}
C {coil.sym} -300 1220 0 0 {name=L1 l=740p spiceprefix=X}
C {lab_pin.sym} -300 1190 0 0 {name=p69 lab=outp}
C {lab_pin.sym} -300 1250 0 0 {name=p70 lab=ctr}
T {740p, tuned with the detector bases and their feeds, where the gain is least sensitive to their mismatch} -260 1210 0 0 0.2 0.2 {}
C {coil.sym} 150 1220 0 0 {name=L2 l=740p spiceprefix=X}
C {lab_pin.sym} 150 1190 0 0 {name=p71 lab=outn}
C {lab_pin.sym} 150 1250 0 0 {name=p72 lab=ctr}
C {sg13g2_pr/rppd.sym} 600 1220 0 0 {name=R13 w=8e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1190 0 0 {name=p73 lab=ctr}
C {lab_pin.sym} 600 1250 0 0 {name=p74 lab=vdd}
T {60, damps the common mode, 55 mV drop} 640 1210 0 0 0.2 0.2 {}
T {bias from the ptat line, nb joined to the other buffer} -300 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1720 0 0 {name=M4 l=1e-6 w=8e-6 ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1750 0 0 {name=p79 lab=nb}
C {lab_pin.sym} -320 1720 0 0 {name=p80 lab=vbp}
C {lab_pin.sym} -280 1690 0 0 {name=p81 lab=vdd}
C {lab_pin.sym} -280 1720 0 0 {name=p82 lab=vdd}
T {40 uA} -260 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1720 0 0 {name=M5 l=0.5e-6 w=8e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1690 0 0 {name=p83 lab=nb}
C {lab_pin.sym} 130 1720 0 0 {name=p84 lab=nb}
C {lab_pin.sym} 170 1750 0 0 {name=p85 lab=vss}
C {lab_pin.sym} 170 1720 0 0 {name=p86 lab=vss}
T {mirror reference, shared by both buffers so that its mismatch is common} 190 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1720 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1690 0 0 {name=p87 lab=nb}
C {lab_pin.sym} 600 1750 0 0 {name=p88 lab=vss}
T {150f, keeps rf off the mirror gates} 640 1710 0 0 0.2 0.2 {}
T {wire estimates} -300 1960 0 0 0.2 0.2 {}
C {capa.sym} -300 2040 0 0 {name=C8 m=1 value=1.5f}
C {lab_pin.sym} -300 2010 0 0 {name=p89 lab=fp}
C {lab_pin.sym} -300 2070 0 0 {name=p90 lab=vss}
C {capa.sym} 150 2040 0 0 {name=C9 m=1 value=1.5f}
C {lab_pin.sym} 150 2010 0 0 {name=p91 lab=fn}
C {lab_pin.sym} 150 2070 0 0 {name=p92 lab=vss}
C {capa.sym} 600 2040 0 0 {name=C10 m=1 value=3f}
C {lab_pin.sym} 600 2010 0 0 {name=p93 lab=bp}
C {lab_pin.sym} 600 2070 0 0 {name=p94 lab=vss}
C {capa.sym} 1050 2040 0 0 {name=C11 m=1 value=3f}
C {lab_pin.sym} 1050 2010 0 0 {name=p95 lab=bn}
C {lab_pin.sym} 1050 2070 0 0 {name=p96 lab=vss}
C {capa.sym} -300 2220 0 0 {name=C12 m=1 value=4f}
C {lab_pin.sym} -300 2190 0 0 {name=p97 lab=outp}
C {lab_pin.sym} -300 2250 0 0 {name=p98 lab=vss}
C {capa.sym} 150 2220 0 0 {name=C13 m=1 value=4f}
C {lab_pin.sym} 150 2190 0 0 {name=p99 lab=outn}
C {lab_pin.sym} 150 2250 0 0 {name=p100 lab=vss}
T {sleep. The tail mirror keeps running, because its 1.35 pF of gates would slow the wake} -300 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2520 0 0 {name=M6 l=0.13e-6 w=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 2490 0 0 {name=s1 lab=vdd}
C {lab_pin.sym} -320 2520 0 0 {name=s2 lab=sense_en}
C {lab_pin.sym} -280 2550 0 0 {name=s3 lab=sleep}
C {lab_pin.sym} -280 2520 0 0 {name=s4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2520 0 0 {name=M7 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 2490 0 0 {name=s5 lab=sleep}
C {lab_pin.sym} 130 2520 0 0 {name=s6 lab=sense_en}
C {lab_pin.sym} 170 2550 0 0 {name=s7 lab=vss}
C {lab_pin.sym} 170 2520 0 0 {name=s8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2520 0 0 {name=M8 l=0.13e-6 w=4e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2490 0 0 {name=s9 lab=vdd}
C {lab_pin.sym} 580 2520 0 0 {name=s10 lab=sleep}
C {lab_pin.sym} 620 2550 0 0 {name=s11 lab=wake}
C {lab_pin.sym} 620 2520 0 0 {name=s12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 2520 0 0 {name=M9 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {asleep the base feeds rest at nb, about 0.4 V, because an npn13G2 at zero vbe gives the model's self-heating a nan} 1090 2510 0 0 0.2 0.2 {}
C {lab_pin.sym} 1070 2490 0 0 {name=s13 lab=wake}
C {lab_pin.sym} 1030 2520 0 0 {name=s14 lab=sleep}
C {lab_pin.sym} 1070 2550 0 0 {name=s15 lab=nb}
C {lab_pin.sym} 1070 2520 0 0 {name=s16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 2700 0 0 {name=C14 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 2670 0 0 {name=s17 lab=wake}
C {lab_pin.sym} -300 2730 0 0 {name=s18 lab=vss}
T {150f, rf ground at the top of the base feeds} -260 2690 0 0 0.2 0.2 {}
T {awake load, so that the ports see one load in both modes} -300 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 2960 0 0 {name=C15 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 2930 0 0 {name=s19 lab=fp}
C {lab_pin.sym} -300 2990 0 0 {name=s20 lab=cp}
T {about 2.2f. With the switch's 1.2k it loads the base awake as the sleeping follower does, and its loss keeps the input resistance positive} -260 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 2960 0 0 {name=C16 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 2930 0 0 {name=s21 lab=fn}
C {lab_pin.sym} 150 2990 0 0 {name=s22 lab=cn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2960 0 0 {name=M10 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2930 0 0 {name=s23 lab=cp}
C {lab_pin.sym} 580 2960 0 0 {name=s24 lab=wake}
C {lab_pin.sym} 620 2990 0 0 {name=s25 lab=vss}
C {lab_pin.sym} 620 2960 0 0 {name=s26 lab=vss}
T {narrow, so that little capacitance stays asleep} 640 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 2960 0 0 {name=M11 l=0.13e-6 w=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 2930 0 0 {name=s27 lab=cn}
C {lab_pin.sym} 1030 2960 0 0 {name=s28 lab=wake}
C {lab_pin.sym} 1070 2990 0 0 {name=s29 lab=vss}
C {lab_pin.sym} 1070 2960 0 0 {name=s30 lab=vss}
C {capa.sym} 600 2220 0 0 {name=C17 m=1 value=0.2f}
C {lab_pin.sym} 600 2190 0 0 {name=s31 lab=cp}
C {lab_pin.sym} 600 2250 0 0 {name=s32 lab=vss}
C {capa.sym} 1050 2220 0 0 {name=C18 m=1 value=0.2f}
C {lab_pin.sym} 1050 2190 0 0 {name=s33 lab=cn}
C {lab_pin.sym} 1050 2250 0 0 {name=s34 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 -140 0 0 {name=R16 w=2e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -170 0 0 {name=s35 lab=fp}
C {lab_pin.sym} 1500 -110 0 0 {name=s36 lab=qp}
T {120, base stopper, holds the buffer's mu above 1 near 65 GHz at the cold and slow-MOS corners} 1540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1950 -140 0 0 {name=R17 w=2e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -170 0 0 {name=s37 lab=fn}
C {lab_pin.sym} 1950 -110 0 0 {name=s38 lab=qn}
