v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_drv: two sg13_lv inverters, d -> bn -> b. b = d drives the gates that switch a section out (bypass on); bn drives the shunt arms. The loads are rhigh-fed gates, so 0.13 um devices of 2u/4u (first) and 4u/8u (second, which drives the large bypass gates) settle them inside 2 ns.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=d}
C {iopin.sym} -400 40 0 0 {name=p2 lab=b}
C {iopin.sym} -400 80 0 0 {name=p3 lab=bn}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=bn}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=bn}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
