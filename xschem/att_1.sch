v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=p}
C {iopin.sym} -400 40 0 0 {name=p2 lab=n}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C3 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=p}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=yp}
T {sets the 1 dB step with M15, large so the arm stays resistive and its loaded state lags less} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R4 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=yp}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=xp}
T {one unit, damps the arm} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=R5 w=0.5e-6 l=2.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {biases the switch node} 1060 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 sig_type=std_logic lab=p}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C10 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l19 sig_type=std_logic lab=n}
C {lab_pin.sym} 520 290 0 0 {name=l20 sig_type=std_logic lab=yn}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R11 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l21 sig_type=std_logic lab=yn}
C {lab_pin.sym} 780 290 0 0 {name=l22 sig_type=std_logic lab=xn}
C {sg13g2_pr/rhigh.sym} 1040 260 0 0 {name=R12 w=0.5e-6 l=2.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l23 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1040 290 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 230 0 0 {name=l25 sig_type=std_logic lab=n}
C {lab_pin.sym} 1300 290 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M15 w=4.2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 520 0 0 {name=l30 sig_type=std_logic lab=gs}
C {lab_pin.sym} 20 550 0 0 {name=l31 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 520 0 0 {name=l32 sig_type=std_logic lab=vss}
T {4.2 um: its extra on-resistance holds the step against the larger cmim} 20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 520 0 0 {name=R16 w=0.5e-6 l=6.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 490 0 0 {name=l33 sig_type=std_logic lab=bn}
C {lab_pin.sym} 260 550 0 0 {name=l34 sig_type=std_logic lab=gs}
T {gate feed, about 4 time constants in 1 ns} 280 570 0 0 0.2 0.2 {}
