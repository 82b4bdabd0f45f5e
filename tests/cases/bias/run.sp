* the part of a bias testbench that the post step reads, written for tests/test_bias.py
xunit unit vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xreplica replica 0 0 rppd w=1u l=10.45u b=0 m=1
