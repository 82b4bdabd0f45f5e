v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -340 0 0 {name=p3 lab=iamp}
C {opin.sym} -400 -310 0 0 {name=p4 lab=vbp}
T {core mirrors, long channel so that drain voltage matters little} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MA1 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=p6 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 20 -130 0 0 {name=p7 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 20 -160 0 0 {name=p8 sig_type=std_logic lab=vdd}
T {2.5 uA a unit, eight units for a fast core} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=MA2 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -160 0 0 {name=p10 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 320 -130 0 0 {name=p11 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 320 -160 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MA3 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -160 0 0 {name=p14 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 620 -130 0 0 {name=p15 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 620 -160 0 0 {name=p16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MA4 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -160 0 0 {name=p18 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 920 -130 0 0 {name=p19 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 920 -160 0 0 {name=p20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=MA5 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=p21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -160 0 0 {name=p22 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1220 -130 0 0 {name=p23 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 1220 -160 0 0 {name=p24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -160 0 0 {name=MA6 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -190 0 0 {name=p25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -160 0 0 {name=p26 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1520 -130 0 0 {name=p27 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 1520 -160 0 0 {name=p28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -160 0 0 {name=MA7 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 0 {name=p29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -160 0 0 {name=p30 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 -130 0 0 {name=p31 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 1820 -160 0 0 {name=p32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 0 {name=MA8 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 0 {name=p33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -160 0 0 {name=p34 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2120 -130 0 0 {name=p35 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 2120 -160 0 0 {name=p36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p38 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 20 30 0 0 {name=p39 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 20 0 0 0 {name=p40 sig_type=std_logic lab=vdd}
T {matches MA, drawn apart to average mismatch} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB2 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=p42 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 320 30 0 0 {name=p43 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 320 0 0 0 {name=p44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB3 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=p46 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 620 30 0 0 {name=p47 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 620 0 0 0 {name=p48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB4 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=p50 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 920 30 0 0 {name=p51 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 920 0 0 0 {name=p52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB5 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=p54 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1220 30 0 0 {name=p55 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1220 0 0 0 {name=p56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB6 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=p58 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1520 30 0 0 {name=p59 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1520 0 0 0 {name=p60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MB7 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=p61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=p62 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 30 0 0 {name=p63 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1820 0 0 0 {name=p64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MB8 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=p65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=p66 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2120 30 0 0 {name=p67 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2120 0 0 0 {name=p68 sig_type=std_logic lab=vdd}
T {delta vbe core, 1 to 8} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=p69 sig_type=std_logic lab=core_a}
C {lab_pin.sym} -20 200 0 0 {name=p70 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 20 230 0 0 {name=p71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=p72 sig_type=std_logic lab=vss}
T {unit emitter} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 170 0 0 {name=p73 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 280 200 0 0 {name=p74 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 320 230 0 0 {name=p75 sig_type=std_logic lab=core_e}
C {lab_pin.sym} 320 200 0 0 {name=p76 sig_type=std_logic lab=vss}
T {eight separate units} 390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 170 0 0 {name=p77 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 480 200 0 0 {name=p78 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 520 230 0 0 {name=p79 sig_type=std_logic lab=core_e}
C {lab_pin.sym} 520 200 0 0 {name=p80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 170 0 0 {name=p81 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 680 200 0 0 {name=p82 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 720 230 0 0 {name=p83 sig_type=std_logic lab=core_e}
C {lab_pin.sym} 720 200 0 0 {name=p84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 170 0 0 {name=p85 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 880 200 0 0 {name=p86 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 920 230 0 0 {name=p87 sig_type=std_logic lab=core_e}
C {lab_pin.sym} 920 200 0 0 {name=p88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 170 0 0 {name=p89 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1080 200 0 0 {name=p90 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 1120 230 0 0 {name=p91 sig_type=std_logic lab=core_e}
C {lab_pin.sym} 1120 200 0 0 {name=p92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 170 0 0 {name=p93 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1280 200 0 0 {name=p94 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 1320 230 0 0 {name=p95 sig_type=std_logic lab=core_e}
C {lab_pin.sym} 1320 200 0 0 {name=p96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 170 0 0 {name=p97 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1480 200 0 0 {name=p98 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 1520 230 0 0 {name=p99 sig_type=std_logic lab=core_e}
C {lab_pin.sym} 1520 200 0 0 {name=p100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 170 0 0 {name=p101 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1680 200 0 0 {name=p102 sig_type=std_logic lab=core_a}
C {lab_pin.sym} 1720 230 0 0 {name=p103 sig_type=std_logic lab=core_e}
C {lab_pin.sym} 1720 200 0 0 {name=p104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=1u l=10.45u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=p105 sig_type=std_logic lab=core_e}
C {lab_pin.sym} 0 430 0 0 {name=p106 sig_type=std_logic lab=vss}
T {vt ln 8 across it at 20 uA} 90 390 0 0 0.2 0.2 {}
T {start-up} 2600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -160 0 0 {name=MK l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -190 0 0 {name=p107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -160 0 0 {name=p108 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2920 -130 0 0 {name=p109 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2920 -160 0 0 {name=p110 sig_type=std_logic lab=vdd}
T {one core unit, lifts kick once the core conducts} 2990 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MD l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=p111 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2880 0 0 0 {name=p112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 30 0 0 {name=p113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=p114 sig_type=std_logic lab=vss}
T {weak pull-down, a fraction of the 2.5 uA of MK} 2990 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -160 0 0 {name=MS l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -190 0 0 {name=p115 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3280 -160 0 0 {name=p116 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3320 -130 0 0 {name=p117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -160 0 0 {name=p118 sig_type=std_logic lab=vdd}
T {pulls the core gates down while kick is low} 3390 -170 0 0 0.2 0.2 {}
T {core_a can stay near 0.6 V for microseconds after a fast ramp, so the core is sensed by its current} 2600 100 0 0 0.2 0.2 {}
T {amplifier reference} 0 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MR l=4u w=8u ng=2 m=200 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=p120 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 20 690 0 0 {name=p121 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 20 660 0 0 {name=p122 sig_type=std_logic lab=vdd}
T {200 core units, sized to stay saturated with 0.25 V across it at ss_cold} 90 650 0 0 0.2 0.2 {}
T {sensing bias line} 800 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=MC l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=p123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 660 0 0 {name=p124 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 820 690 0 0 {name=p125 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 820 660 0 0 {name=p126 sig_type=std_logic lab=vdd}
T {one core unit, 2.5 uA} 890 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=MN1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=p127 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 780 860 0 0 {name=p128 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 820 890 0 0 {name=p129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 860 0 0 {name=p130 sig_type=std_logic lab=vss}
T {narrow and long, so its vds sits near that of MN2} 890 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=MN2 l=8u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=p131 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 860 0 0 {name=p132 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1220 890 0 0 {name=p133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 860 0 0 {name=p134 sig_type=std_logic lab=vss}
T {times four, 10 uA} 1290 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MV l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=p135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 660 0 0 {name=p136 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 690 0 0 {name=p137 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 660 0 0 {name=p138 sig_type=std_logic lab=vdd}
T {the unit that the sensing chain copies} 1290 650 0 0 0.2 0.2 {}
C {capa.sym} 1600 660 0 0 {name=C1 value=10f}
C {lab_pin.sym} 1600 630 0 0 {name=p139 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1600 690 0 0 {name=p140 sig_type=std_logic lab=vss}
T {wire estimate, gate line to the sensing chain} 1690 650 0 0 0.2 0.2 {}
