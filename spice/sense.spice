* level detection and comparison: input and output detector chains, preamplifier and latch
.include coil.spice

.subckt sense rf_inp rf_inn rf_outp rf_outn clk cmp_out sense_en bn4 vbp vdd vss
* pad on rf_out and the matching tap on rf_in
xpad rf_outp rf_outn pad_p pad_n rf_inp rf_inn tap_p tap_n vss bn4 det_pad

* input chain; the buffers share their mirror reference buf_bias, the detectors ref
xbuf_in tap_p tap_n in_drive_p in_drive_n buf_bias vbp sense_en vdd vss det_buf
xdet_in in_drive_p in_drive_n det_in ref vbp sense_en vdd vss det_sq

* output chain
xbuf_out pad_p pad_n out_drive_p out_drive_n buf_bias vbp sense_en vdd vss det_buf
xdet_out out_drive_p out_drive_n det_out ref vbp sense_en vdd vss det_sq

* cmp_out high when the output detector sees more; asleep the latch keeps its last decision
xpre det_in det_out pre_p pre_n vbp sense_en vdd vss cmp_pre
xlatch pre_p pre_n clk cmp_out sense_en vdd vss cmp_sa
.ends sense
