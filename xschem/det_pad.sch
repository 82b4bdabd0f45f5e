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
C {iopin.sym} -400 -140 0 0 {name=pvss lab=vss}
T {divider} -200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -300 0 0 {name=R1 w=10e-6 l=2.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -330 0 0 {name=p1 lab=inp}
C {lab_pin.sym} -100 -270 0 0 {name=p2 lab=ap}
T {66, its length sets the balance ratio} -60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R2 w=10e-6 l=2.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 0 {name=p3 lab=inn}
C {lab_pin.sym} -100 -70 0 0 {name=p4 lab=an}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R3 w=1e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 0 {name=p5 lab=ap}
C {lab_pin.sym} 100 -270 0 0 {name=p6 lab=vss}
T {1k} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R4 w=1e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 0 {name=p7 lab=an}
C {lab_pin.sym} 100 -70 0 0 {name=p8 lab=vss}
T {high-pass into the detector input} 300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=p9 lab=ap}
C {lab_pin.sym} 300 -270 0 0 {name=p10 lab=outp}
T {216f} 340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=p11 lab=an}
C {lab_pin.sym} 300 -70 0 0 {name=p12 lab=outn}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R5 w=2e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 0 {name=p13 lab=outp}
C {lab_pin.sym} 500 -270 0 0 {name=p14 lab=vss}
T {430, in parallel with the detector input} 540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R6 w=2e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 0 {name=p15 lab=outn}
C {lab_pin.sym} 500 -70 0 0 {name=p16 lab=vss}
T {wire estimates} 700 -400 0 0 0.2 0.2 {}
C {capa.sym} 700 -300 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 700 -330 0 0 {name=p17 lab=inp}
C {lab_pin.sym} 700 -270 0 0 {name=p18 lab=vss}
C {capa.sym} 780 -300 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 780 -330 0 0 {name=p19 lab=inn}
C {lab_pin.sym} 780 -270 0 0 {name=p20 lab=vss}
C {capa.sym} 860 -300 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 860 -330 0 0 {name=p21 lab=outp}
C {lab_pin.sym} 860 -270 0 0 {name=p22 lab=vss}
C {capa.sym} 940 -300 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 940 -330 0 0 {name=p23 lab=outn}
C {lab_pin.sym} 940 -270 0 0 {name=p24 lab=vss}
