v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {att_1: 1 dB switched shunt arm, no series element in the through path. Each side: series cmim Cs, R/2 of unit rppd (one unit), NMOS across the pair (gate bn). Cs makes the arm conductance follow cmim against rppd over the corners; the switch's share of the arm matches its temperature drift to the pi sections'. The b input is unused: the through state is the arm switched off. rhigh to vss biases the floating switch nodes (kept short, 2 um, so the channel charge leaves fast and the gate settles in time). res = estimated through-wire resistance, capa = wire loads.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=b}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6.02e-6 l=6.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=xp}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=3.0e-6 l=0.646e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=xp}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=ap}
C {capa.sym} 400 0 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=6.02e-6 l=6.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=xn}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5 w=3.0e-6 l=0.646e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=an}
C {capa.sym} 1000 0 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1000 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R7 w=0.5e-6 l=10.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=ga}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M8 w=3.4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l15 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1380 0 0 0 {name=l16 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1420 30 0 0 {name=l17 sig_type=std_logic lab=an}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R9 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l19 sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 230 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=R10 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} 200 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {res.sym} 400 200 0 0 {name=R11 value=0.05 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 230 0 0 {name=l24 sig_type=std_logic lab=outp}
C {res.sym} 600 200 0 0 {name=R12 value=0.05 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 230 0 0 {name=l26 sig_type=std_logic lab=outn}
