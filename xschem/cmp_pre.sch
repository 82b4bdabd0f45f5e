v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=pinp lab=inp}
C {ipin.sym} -400 -260 0 0 {name=pinn lab=inn}
C {opin.sym} -400 -220 0 0 {name=poutp lab=outp}
C {opin.sym} -400 -180 0 0 {name=poutn lab=outn}
C {ipin.sym} -400 -140 0 0 {name=pibias lab=ibias}
C {iopin.sym} -400 -100 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=pvss lab=vss}
T {loads} -200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -300 0 0 {name=R1 w=1e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -330 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -100 -270 0 0 {name=p2 lab=outn}
T {5k, gain about 5} -60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=1e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=p3 lab=vdd}
C {lab_pin.sym} 200 -270 0 0 {name=p4 lab=outp}
T {input pair} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=M1 l=0.5e-6 w=32e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=p5 lab=outn}
C {lab_pin.sym} -120 -100 0 0 {name=p6 lab=inp}
C {lab_pin.sym} -80 -70 0 0 {name=p7 lab=tail}
C {lab_pin.sym} -80 -100 0 0 {name=p8 lab=vss}
T {32/0.5, area for 1 mV offset sigma} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M2 l=0.5e-6 w=32e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=p9 lab=outp}
C {lab_pin.sym} 180 -100 0 0 {name=p10 lab=inn}
C {lab_pin.sym} 220 -70 0 0 {name=p11 lab=tail}
C {lab_pin.sym} 220 -100 0 0 {name=p12 lab=vss}
T {tail mirror} -200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M3 l=1e-6 w=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=p13 lab=ibias}
C {lab_pin.sym} -120 100 0 0 {name=p14 lab=ibias}
C {lab_pin.sym} -80 130 0 0 {name=p15 lab=vss}
C {lab_pin.sym} -80 100 0 0 {name=p16 lab=vss}
T {50 uA in} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=1e-6 w=2e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=p17 lab=tail}
C {lab_pin.sym} 180 100 0 0 {name=p18 lab=ibias}
C {lab_pin.sym} 220 130 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=p20 lab=vss}
T {200 uA tail} 240 90 0 0 0.2 0.2 {}
T {wire estimates} 500 -400 0 0 0.2 0.2 {}
C {capa.sym} 500 -300 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 500 -330 0 0 {name=p21 lab=inp}
C {lab_pin.sym} 500 -270 0 0 {name=p22 lab=vss}
C {capa.sym} 580 -300 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 580 -330 0 0 {name=p23 lab=inn}
C {lab_pin.sym} 580 -270 0 0 {name=p24 lab=vss}
C {capa.sym} 660 -300 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 660 -330 0 0 {name=p25 lab=outp}
C {lab_pin.sym} 660 -270 0 0 {name=p26 lab=vss}
C {capa.sym} 740 -300 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 740 -330 0 0 {name=p27 lab=outn}
C {lab_pin.sym} 740 -270 0 0 {name=p28 lab=vss}
