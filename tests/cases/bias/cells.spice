* a bias_ptat of the project's topology with small counts, written for tests/test_bias.py:
* 4 core units, 8:1 emitters, 40 reference units, 2 feed units into a 1:3 NMOS mirror, vbp diode m=2
.subckt bias_ptat vdd vss iamp vbp
XMA1 core_a vpc vdd vdd sg13_lv_pmos w=8u l=4u ng=2 m=1
XMA2 core_a vpc vdd vdd sg13_lv_pmos w=8u l=4u ng=2 m=3
XMB1 vpc vpc vdd vdd sg13_lv_pmos w=8u l=4u ng=2 m=4
XQ1 core_a core_a vss vss npn13G2 Nx=1
XQ2 vpc core_a core_e vss npn13G2 Nx=1 m=8
XR1 core_e vss vss rppd w=1u l=10.45u m=1 b=0
XMR iamp vpc vdd vdd sg13_lv_pmos w=8u l=4u ng=2 m=40
XMC sense_n vpc vdd vdd sg13_lv_pmos w=8u l=4u ng=2 m=2
XMN1 sense_n sense_n vss vss sg13_lv_nmos w=0.5u l=8u ng=1 m=1
XMN2 vbp sense_n vss vss sg13_lv_nmos w=0.5u l=8u ng=1 m=3
XMV vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=2
.ends
