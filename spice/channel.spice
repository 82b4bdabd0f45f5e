* analog channel: signal path, detectors, comparator and bias
.include coil.spice
.include vga_core.spice
.include amp_coils.spice

.subckt channel rf_inp rf_inn rf_outp rf_outn vdd vss clk code4 code3 code2 code1 code0 cmp_out

* switch drivers
xdrv4 code4 b4 bn4 vdd vss sw_drv
xdrv3 code3 b3 bn3 vdd vss sw_drv
xdrv2 code2 b2 bn2 vdd vss sw_drv
xdrv1 code1 b1 bn1 vdd vss sw_drv
xdrv0 code0 b0 bn0 vdd vss sw_drv

* signal path
xcore rf_inp rf_inn rf_outp rf_outn b4 b3 b2 b1 b0 bn4 bn3 bn2 bn1 bn0 basep basen collp colln bias vdd vss vga_core
xcoils basep basen collp colln bias vdd vss amp_coils

* level detection
* both references share one net, so their mismatch is common to the two detectors
xdet_in rf_inp rf_inn det_in idet vdd vss det_sq
xpad rf_outp rf_outn padp padn vss det_pad
xdet_out padp padn det_out idet vdd vss det_sq

* comparison, cmp_out high when the output detector sees more
xpre det_in det_out prep pren icmp vdd vss cmp_pre
xlatch prep pren clk cmp_out vdd vss cmp_sa

xbias vdd vss bias idet idet icmp bias_ptat
.ends channel
