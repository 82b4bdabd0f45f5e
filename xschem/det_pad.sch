v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=pin0 lab=rf_outp}
C {ipin.sym} -600 -260 0 0 {name=pin1 lab=rf_outn}
C {opin.sym} -600 -220 0 0 {name=pin2 lab=padp}
C {opin.sym} -600 -180 0 0 {name=pin3 lab=padn}
C {ipin.sym} -600 -140 0 0 {name=pin4 lab=rf_inp}
C {ipin.sym} -600 -100 0 0 {name=pin5 lab=rf_inn}
C {opin.sym} -600 -60 0 0 {name=pin6 lab=tapp}
C {opin.sym} -600 -20 0 0 {name=pin7 lab=tapn}
C {iopin.sym} -600 20 0 0 {name=pin8 lab=vss}
C {ipin.sym} -600 60 0 0 {name=pin9 lab=bn4}
T {output pad} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -320 0 0 {name=R1 w=4e-6 l=4.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -350 0 0 {name=p1 lab=rf_outp}
C {lab_pin.sym} -300 -290 0 0 {name=p2 lab=padp}
T {its length trims the balance} -260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -320 0 0 {name=R2 w=4e-6 l=4.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -350 0 0 {name=p3 lab=rf_outn}
C {lab_pin.sym} 150 -290 0 0 {name=p4 lab=padn}
C {sg13g2_pr/rppd.sym} 600 -320 0 0 {name=R3 w=2e-6 l=6.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -350 0 0 {name=p5 lab=padp}
C {lab_pin.sym} 600 -290 0 0 {name=p6 lab=vss}
T {860, 1.1k in all for 0.3 dB on rf_out with the buffer} 640 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 -320 0 0 {name=R4 w=2e-6 l=6.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -350 0 0 {name=p7 lab=padn}
C {lab_pin.sym} 1050 -290 0 0 {name=p8 lab=vss}
T {input tap, the same source resistance as the pad so that the buffers load both alike} -300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=R5 w=2e-6 l=2.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=p9 lab=rf_inp}
C {lab_pin.sym} -300 30 0 0 {name=p10 lab=tapp}
T {300, the pad output resistance less the port} -260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=R6 w=2e-6 l=2.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -30 0 0 {name=p11 lab=rf_inn}
C {lab_pin.sym} 150 30 0 0 {name=p12 lab=tapn}
T {wire estimates} -300 240 0 0 0.2 0.2 {}
C {capa.sym} -300 320 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} -300 290 0 0 {name=p13 lab=rf_outp}
C {lab_pin.sym} -300 350 0 0 {name=p14 lab=vss}
C {capa.sym} 150 320 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 150 290 0 0 {name=p15 lab=rf_outn}
C {lab_pin.sym} 150 350 0 0 {name=p16 lab=vss}
C {capa.sym} 600 320 0 0 {name=C3 m=1 value=1f}
C {lab_pin.sym} 600 290 0 0 {name=p17 lab=padp}
C {lab_pin.sym} 600 350 0 0 {name=p18 lab=vss}
C {capa.sym} 1050 320 0 0 {name=C4 m=1 value=1f}
C {lab_pin.sym} 1050 290 0 0 {name=p19 lab=padn}
C {lab_pin.sym} 1050 350 0 0 {name=p20 lab=vss}
C {capa.sym} -300 500 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} -300 470 0 0 {name=p21 lab=rf_inp}
C {lab_pin.sym} -300 530 0 0 {name=p22 lab=vss}
C {capa.sym} 150 500 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 150 470 0 0 {name=p23 lab=rf_inn}
C {lab_pin.sym} 150 530 0 0 {name=p24 lab=vss}
C {capa.sym} 600 500 0 0 {name=C7 m=1 value=1f}
C {lab_pin.sym} 600 470 0 0 {name=p25 lab=tapp}
C {lab_pin.sym} 600 530 0 0 {name=p26 lab=vss}
C {capa.sym} 1050 500 0 0 {name=C8 m=1 value=1f}
C {lab_pin.sym} 1050 470 0 0 {name=p27 lab=tapn}
C {lab_pin.sym} 1050 530 0 0 {name=p28 lab=vss}
T {state leg: the port faces the 8 dB section's shunt arms while bit 4 is 0, and its port term is then lower, so the pad drops too (about 0.1 dB at -40 C, less hot)} -300 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 780 0 0 {name=R9 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 750 0 0 {name=p29 lab=padp}
C {lab_pin.sym} -300 810 0 0 {name=p30 lab=legp}
C {sg13g2_pr/rppd.sym} 150 780 0 0 {name=R10 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 750 0 0 {name=p31 lab=padn}
C {lab_pin.sym} 150 810 0 0 {name=p32 lab=legn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=M1 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=p33 lab=legp}
C {lab_pin.sym} 580 780 0 0 {name=p34 lab=gate}
C {lab_pin.sym} 620 810 0 0 {name=p35 lab=legn}
C {lab_pin.sym} 620 780 0 0 {name=p36 lab=vss}
T {on-resistance a share of the leg, as in the port section's arms, so the step follows the switches' corner} 620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 780 0 0 {name=R11 w=0.5e-6 l=14.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 750 0 0 {name=p37 lab=bn4}
C {lab_pin.sym} 1050 810 0 0 {name=p38 lab=gate}
C {sg13g2_pr/rhigh.sym} -300 960 0 0 {name=R12 w=0.5e-6 l=20.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 930 0 0 {name=p39 lab=legp}
C {lab_pin.sym} -300 990 0 0 {name=p40 lab=vss}
C {sg13g2_pr/rhigh.sym} 150 960 0 0 {name=R13 w=0.5e-6 l=20.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 930 0 0 {name=p41 lab=legn}
C {lab_pin.sym} 150 990 0 0 {name=p42 lab=vss}
T {long, so the leg barely loads the pad with its switch open} -260 970 0 0 0.2 0.2 {}
C {capa.sym} 600 960 0 0 {name=C9 m=1 value=1f}
C {lab_pin.sym} 600 930 0 0 {name=p43 lab=legp}
C {lab_pin.sym} 600 990 0 0 {name=p44 lab=vss}
C {capa.sym} 1050 960 0 0 {name=C10 m=1 value=1f}
C {lab_pin.sym} 1050 930 0 0 {name=p45 lab=legn}
C {lab_pin.sym} 1050 990 0 0 {name=p46 lab=vss}
