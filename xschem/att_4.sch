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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {series arm, two units in parallel} 20 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=1.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {gate feed, settles the bypass gate in about 1 ns} 220 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=gsp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 w=37.04u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bypass: 37 um trades on-resistance against junction capacitance} 420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=gsp}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt arm, two units} 620 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=inp_inap_s1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt arm, two units} 820 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=inp_inap_s1}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=inap}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C6 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
T {cancels the lead of the bypass off-capacitance and its strip coupling} 1020 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1000 30 0 0 {name=l14 sig_type=std_logic lab=inap}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R7 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt arm, two units} 1220 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=outp_outap_s1}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R8 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt arm, two units} 1420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 sig_type=std_logic lab=outp_outap_s1}
C {lab_pin.sym} 1400 30 0 0 {name=l18 sig_type=std_logic lab=outap}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C9 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
T {as C6} 20 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 230 0 0 {name=l20 sig_type=std_logic lab=outap}
C {lab_pin.sym} 200 170 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 170 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 230 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R12 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {as R1} 620 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 170 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 230 0 0 {name=l26 sig_type=std_logic lab=outn}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=R13 w=0.5e-6 l=1.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {as R2} 820 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 0 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 230 0 0 {name=l28 sig_type=std_logic lab=gsn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M14 w=37.04u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M3} 1020 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 980 200 0 0 {name=l30 sig_type=std_logic lab=gsn}
C {lab_pin.sym} 1020 230 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R15 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R4} 1220 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1200 230 0 0 {name=l34 sig_type=std_logic lab=inn_inan_s1}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R16 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R5} 1420 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 170 0 0 {name=l35 sig_type=std_logic lab=inn_inan_s1}
C {lab_pin.sym} 1400 230 0 0 {name=l36 sig_type=std_logic lab=inan}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C17 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
T {as C6} 20 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 430 0 0 {name=l38 sig_type=std_logic lab=inan}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R18 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R7} 220 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 370 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 430 0 0 {name=l40 sig_type=std_logic lab=outn_outan_s1}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R19 w=3.0e-6 l=0.645e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R8} 420 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 370 0 0 {name=l41 sig_type=std_logic lab=outn_outan_s1}
C {lab_pin.sym} 400 430 0 0 {name=l42 sig_type=std_logic lab=outan}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C20 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
T {as C6} 620 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 370 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l44 sig_type=std_logic lab=outan}
C {lab_pin.sym} 800 370 0 0 {name=l45 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 370 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 430 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=R23 w=0.5e-6 l=9.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {gate feed of the shunt switch} 1220 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 370 0 0 {name=l49 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1200 430 0 0 {name=l50 sig_type=std_logic lab=gain}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M24 w=2.72u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt switch: 2.72 um sets the step, tuned in att5 on the extracted core} 1420 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 370 0 0 {name=l51 sig_type=std_logic lab=inap}
C {lab_pin.sym} 1380 400 0 0 {name=l52 sig_type=std_logic lab=gain}
C {lab_pin.sym} 1420 430 0 0 {name=l53 sig_type=std_logic lab=inan}
C {lab_pin.sym} 1420 400 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R25 w=0.5e-6 l=9.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {as R23} 20 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l55 sig_type=std_logic lab=bn}
C {lab_pin.sym} 0 630 0 0 {name=l56 sig_type=std_logic lab=gaout}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M26 w=2.72u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M24} 220 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 0 {name=l57 sig_type=std_logic lab=outap}
C {lab_pin.sym} 180 600 0 0 {name=l58 sig_type=std_logic lab=gaout}
C {lab_pin.sym} 220 630 0 0 {name=l59 sig_type=std_logic lab=outan}
C {lab_pin.sym} 220 600 0 0 {name=l60 sig_type=std_logic lab=vss}
