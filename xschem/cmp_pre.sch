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
C {ipin.sym} -600 -140 0 0 {name=pin4 lab=vbp}
C {ipin.sym} -600 -100 0 0 {name=pin7 lab=sense_en}
C {iopin.sym} -600 -60 0 0 {name=pin5 lab=vdd}
C {iopin.sym} -600 -20 0 0 {name=pin6 lab=vss}
T {loads} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -320 0 0 {name=R1 w=3e-6 l=86.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -350 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -300 -290 0 0 {name=p2 lab=outn}
T {7.5k, gain above 5 with 0.4 V drop, wide for matching} -260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -320 0 0 {name=R2 w=3e-6 l=86.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -350 0 0 {name=p3 lab=vdd}
C {lab_pin.sym} 150 -290 0 0 {name=p4 lab=outp}
T {input pair} -300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 l=0.5e-6 w=96e-6 ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=p5 lab=outn}
C {lab_pin.sym} -320 0 0 0 {name=p6 lab=inp}
C {lab_pin.sym} -280 30 0 0 {name=p7 lab=tail}
C {lab_pin.sym} -280 0 0 0 {name=p8 lab=vss}
T {96/0.5, area for 0.8 mV offset sigma} -260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=M2 l=0.5e-6 w=96e-6 ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=p9 lab=outp}
C {lab_pin.sym} 130 0 0 0 {name=p10 lab=inn}
C {lab_pin.sym} 170 30 0 0 {name=p11 lab=tail}
C {lab_pin.sym} 170 0 0 0 {name=p12 lab=vss}
T {tail from the ptat line} -300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 320 0 0 {name=M3 l=1e-6 w=8e-6 ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 350 0 0 {name=p13 lab=feed}
C {lab_pin.sym} -320 320 0 0 {name=p14 lab=vbp}
C {lab_pin.sym} -280 290 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} -280 320 0 0 {name=p16 lab=vdd}
T {20 uA} -260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 320 0 0 {name=M4 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 290 0 0 {name=p17 lab=nbias}
C {lab_pin.sym} 130 320 0 0 {name=p18 lab=nbias}
C {lab_pin.sym} 170 350 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 170 320 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=M5 l=1e-6 w=10e-6 ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=p21 lab=sink}
C {lab_pin.sym} 580 320 0 0 {name=p22 lab=nbias}
C {lab_pin.sym} 620 350 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=p24 lab=vss}
T {100 uA tail} 640 310 0 0 0.2 0.2 {}
T {wire estimates} -300 560 0 0 0.2 0.2 {}
C {capa.sym} -300 640 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} -300 610 0 0 {name=p25 lab=inp}
C {lab_pin.sym} -300 670 0 0 {name=p26 lab=vss}
C {capa.sym} 150 640 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 150 610 0 0 {name=p27 lab=inn}
C {lab_pin.sym} 150 670 0 0 {name=p28 lab=vss}
C {capa.sym} 600 640 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 600 610 0 0 {name=p29 lab=outp}
C {lab_pin.sym} 600 670 0 0 {name=p30 lab=vss}
C {capa.sym} 1050 640 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1050 610 0 0 {name=p31 lab=outn}
C {lab_pin.sym} 1050 670 0 0 {name=p32 lab=vss}
T {sleep switches, both off while sense_en is low} -300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 520 0 0 {name=M6 l=0.13e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 490 0 0 {name=s1 lab=feed}
C {lab_pin.sym} -320 520 0 0 {name=s2 lab=sense_en}
C {lab_pin.sym} -280 550 0 0 {name=s3 lab=nbias}
C {lab_pin.sym} -280 520 0 0 {name=s4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 520 0 0 {name=M7 l=0.13e-6 w=10e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 490 0 0 {name=s5 lab=tail}
C {lab_pin.sym} 130 520 0 0 {name=s6 lab=sense_en}
C {lab_pin.sym} 170 550 0 0 {name=s7 lab=sink}
C {lab_pin.sym} 170 520 0 0 {name=s8 lab=vss}
T {6 mV at 100 uA, inside the tail's headroom} 190 510 0 0 0.2 0.2 {}
