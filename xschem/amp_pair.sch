v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=bp}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=bn}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=cp}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=cn}
C {opin.sym} -400 -220 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -190 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=bias}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vss}
T {input match} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=p12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -170 0 0 {name=p13 sig_type=std_logic lab=bp}
T {series half of the input match, 256 fF, sized on the extracted core} 90 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=C2 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=p14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 -170 0 0 {name=p15 sig_type=std_logic lab=bn}
T {twin of C1} 390 -210 0 0 0.2 0.2 {}
T {pair} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R1 w=18u l=0.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 10 0 0 {name=p16 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 70 0 0 {name=p17 sig_type=std_logic lab=base_p}
T {base stopper, 11 ohm, held stable by the neutralisation and the base tap damping} 90 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 40 0 0 {name=R2 w=18u l=0.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 300 10 0 0 {name=p18 sig_type=std_logic lab=bn}
C {lab_pin.sym} 300 70 0 0 {name=p19 sig_type=std_logic lab=base_n}
T {twin of R1} 390 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 170 0 0 {name=p20 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 200 0 0 {name=p21 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 20 230 0 0 {name=p22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=p23 sig_type=std_logic lab=vss}
T {10 emitters, 10 times the reference} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 170 0 0 {name=p24 sig_type=std_logic lab=cn}
C {lab_pin.sym} 280 200 0 0 {name=p25 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 320 230 0 0 {name=p26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=p27 sig_type=std_logic lab=vss}
T {twin of Q1} 390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 0 {name=C5 model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 10 0 0 {name=p28 sig_type=std_logic lab=cp}
C {lab_pin.sym} 600 70 0 0 {name=p29 sig_type=std_logic lab=bn}
T {cross-coupled, 16.9 fF against the base-collector capacitance and the collector wiring} 690 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 40 0 0 {name=C6 model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 10 0 0 {name=p30 sig_type=std_logic lab=cn}
C {lab_pin.sym} 900 70 0 0 {name=p31 sig_type=std_logic lab=bp}
T {twin of C5} 990 30 0 0 0.2 0.2 {}
T {output match} 1500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C3 model=cap_cmim w=15.03u l=15.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=p32 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1500 -170 0 0 {name=p33 sig_type=std_logic lab=outp}
T {series half of the output match, 341 fF} 1590 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=C4 model=cap_cmim w=15.03u l=15.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=p34 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1800 -170 0 0 {name=p35 sig_type=std_logic lab=outn}
T {twin of C3} 1890 -210 0 0 0.2 0.2 {}
T {mirror reference} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 0 {name=p36 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 440 0 0 {name=p37 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 470 0 0 {name=p38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=p39 sig_type=std_logic lab=vss}
T {one emitter, 10:1 mirror} 90 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 440 0 0 {name=C7 model=cap_cmim w=31.62u l=31.62u m=1 spiceprefix=X}
C {lab_pin.sym} 300 410 0 0 {name=p40 sig_type=std_logic lab=bias}
C {lab_pin.sym} 300 470 0 0 {name=p41 sig_type=std_logic lab=vss}
T {ac ground for the base coils} 390 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 640 0 0 {name=C8 model=cap_cmim w=31.62u l=31.62u m=1 spiceprefix=X}
C {lab_pin.sym} 300 610 0 0 {name=p42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 670 0 0 {name=p43 sig_type=std_logic lab=vss}
T {local supply decoupling for the collector coils} 390 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 410 0 0 {name=p44 sig_type=std_logic lab=bp}
C {lab_pin.sym} 600 470 0 0 {name=p45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 410 0 0 {name=p46 sig_type=std_logic lab=bn}
C {lab_pin.sym} 700 470 0 0 {name=p47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 410 0 0 {name=p48 sig_type=std_logic lab=cp}
C {lab_pin.sym} 800 470 0 0 {name=p49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 410 0 0 {name=p50 sig_type=std_logic lab=cn}
C {lab_pin.sym} 900 470 0 0 {name=p51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 410 0 0 {name=p52 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 470 0 0 {name=p53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 410 0 0 {name=p54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1100 470 0 0 {name=p55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 410 0 0 {name=p56 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1200 470 0 0 {name=p57 sig_type=std_logic lab=vss}
T {short stubs to the coil pads, about 20 um each} 600 500 0 0 0.2 0.2 {}
