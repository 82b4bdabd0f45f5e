* level detection and comparison: input and output detectors, pad, preamplifier and latch
.include coil.spice

.subckt sense rf_inp rf_inn rf_outp rf_outn clk cmp_out vbp vdd vss
* interim mirrors from the bias line, 60 and 50 ua
xmdet idet vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=6
xmcmp icmp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5

* both references share one net, so their mismatch is common to the two detectors
xdet_in rf_inp rf_inn det_in idet vdd vss det_sq
xpad rf_outp rf_outn padp padn vss det_pad
xdet_out padp padn det_out idet vdd vss det_sq

* cmp_out high when the output detector sees more
xpre det_in det_out prep pren icmp vdd vss cmp_pre
xlatch prep pren clk cmp_out vdd vss cmp_sa
.ends sense
