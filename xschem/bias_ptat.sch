v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -340 0 0 {name=p3 lab=iamp}
C {opin.sym} -400 -310 0 0 {name=p4 lab=vbp}
T {beta multiplier core} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=p8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -130 0 0 {name=p9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -160 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -190 0 0 {name=p11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -160 0 0 {name=p12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -130 0 0 {name=p13 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 -160 0 0 {name=p14 sig_type=std_logic lab=vdd}
T {same unit as every output} 390 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.5u w=20u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=p16 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 30 0 0 {name=p17 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 0 0 0 {name=p18 sig_type=std_logic lab=vss}
T {k = 8 against M1} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p19 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 280 0 0 0 {name=p20 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 30 0 0 {name=p21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=p22 sig_type=std_logic lab=vss}
T {wide, so weak inversion at 10 uA} 390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R1 w=1u l=30.0u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=p23 sig_type=std_logic lab=source}
C {lab_pin.sym} 0 150 0 0 {name=p24 sig_type=std_logic lab=vss}
T {sets n*vt*ln(8)/r = 10 uA} 90 110 0 0 0.2 0.2 {}
T {start-up} 600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=p25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -160 0 0 {name=p26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -130 0 0 {name=p27 sig_type=std_logic lab=kick}
C {lab_pin.sym} 620 -160 0 0 {name=p28 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.1 uA} 690 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p29 sig_type=std_logic lab=kick}
C {lab_pin.sym} 580 0 0 0 {name=p30 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 620 30 0 0 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=p32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=p34 sig_type=std_logic lab=kick}
C {lab_pin.sym} 920 30 0 0 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=p36 sig_type=std_logic lab=vss}
T {pulls vbp down until the core conducts} 990 -10 0 0 0.2 0.2 {}
T {amplifier reference} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M8 l=1u w=8u ng=2 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=p37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 360 0 0 {name=p38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 390 0 0 {name=p39 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 20 360 0 0 {name=p40 sig_type=std_logic lab=vdd}
T {0.5 mA, near weak inversion for 0.17 V of headroom} 90 350 0 0 0.2 0.2 {}
C {capa.sym} 1200 -160 0 0 {name=C1 value=10f}
C {lab_pin.sym} 1200 -190 0 0 {name=p53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1200 -130 0 0 {name=p54 sig_type=std_logic lab=vss}
T {wire estimate, gate line to the mirrors} 1290 -170 0 0 0.2 0.2 {}
