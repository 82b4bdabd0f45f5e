v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {att_p5: 0.5 dB switched shunt arm, built as att_1; R/2 two units in series.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=b}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.31e-6 l=4.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=xp}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=3.0e-6 l=0.646e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=xp}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=xp_ap_s1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=3.0e-6 l=0.646e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=xp_ap_s1}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=ap}
C {capa.sym} 600 0 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5 model=cap_cmim w=4.31e-6 l=4.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=xn}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R6 w=3.0e-6 l=0.646e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 30 0 0 {name=l12 sig_type=std_logic lab=xn_an_s1}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R7 w=3.0e-6 l=0.646e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=xn_an_s1}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=an}
C {capa.sym} 1400 0 0 0 {name=C8 value=2f m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1400 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R9 w=0.5e-6 l=18.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=bn}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=ga}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M10 w=1.95u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l19 sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 200 0 0 {name=l20 sig_type=std_logic lab=ga}
C {lab_pin.sym} 220 230 0 0 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} 220 200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=R11 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l23 sig_type=std_logic lab=ap}
C {lab_pin.sym} 400 230 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=R12 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l25 sig_type=std_logic lab=an}
C {lab_pin.sym} 600 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {res.sym} 800 200 0 0 {name=R13 value=0.05 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 230 0 0 {name=l28 sig_type=std_logic lab=outp}
C {res.sym} 1000 200 0 0 {name=R14 value=0.05 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1000 230 0 0 {name=l30 sig_type=std_logic lab=outn}
