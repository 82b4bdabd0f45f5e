v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=b}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series arm, one unit} 20 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=1.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {gate feed, settles the bypass gate in about 1 ns} 220 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=gsp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 w=26.4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {26.4 um bypass, kept narrow because its strip coupling leads the phase and its capacitance spoils the match} 420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=gsp}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt arm, one unit} 620 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=inap}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
T {7.6 um: cancels the lead of the bypass off-capacitance and its strip coupling; 7.0 um left 6.02 degrees of spread at ss -40 C with a bcs npn13G2} 820 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=inap}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R6 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt arm, one unit} 1020 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 30 0 0 {name=l14 sig_type=std_logic lab=outap}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C7 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
T {as C5} 1220 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=outap}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1400 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 170 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 230 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R10 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R1} 220 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 170 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 230 0 0 {name=l22 sig_type=std_logic lab=outn}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=R11 w=0.5e-6 l=1.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {as R2} 420 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 170 0 0 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 230 0 0 {name=l24 sig_type=std_logic lab=gsn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M12 w=26.4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M3} 620 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=gsn}
C {lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R13 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R4} 820 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 230 0 0 {name=l30 sig_type=std_logic lab=inan}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C14 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
T {as C5} 1020 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 170 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1000 230 0 0 {name=l32 sig_type=std_logic lab=inan}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R15 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R6} 1220 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 230 0 0 {name=l34 sig_type=std_logic lab=outan}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C16 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
T {as C5} 1420 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 170 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 230 0 0 {name=l36 sig_type=std_logic lab=outan}
C {lab_pin.sym} 0 370 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 370 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 430 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=R19 w=0.5e-6 l=5.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {gate feed of the shunt switch} 420 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 370 0 0 {name=l41 sig_type=std_logic lab=bn}
C {lab_pin.sym} 400 430 0 0 {name=l42 sig_type=std_logic lab=gain}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M20 w=4.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt switch: 4.6 um sets the step, tuned in att5 on the extracted core} 620 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 0 {name=l43 sig_type=std_logic lab=inap}
C {lab_pin.sym} 580 400 0 0 {name=l44 sig_type=std_logic lab=gain}
C {lab_pin.sym} 620 430 0 0 {name=l45 sig_type=std_logic lab=inan}
C {lab_pin.sym} 620 400 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=R21 w=0.5e-6 l=5.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {as R19} 820 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 370 0 0 {name=l47 sig_type=std_logic lab=bn}
C {lab_pin.sym} 800 430 0 0 {name=l48 sig_type=std_logic lab=gaout}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M22 w=4.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M20} 1020 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l49 sig_type=std_logic lab=outap}
C {lab_pin.sym} 980 400 0 0 {name=l50 sig_type=std_logic lab=gaout}
C {lab_pin.sym} 1020 430 0 0 {name=l51 sig_type=std_logic lab=outan}
C {lab_pin.sym} 1020 400 0 0 {name=l52 sig_type=std_logic lab=vss}
