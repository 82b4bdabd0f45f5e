* analog channel: signal path, detectors, comparator and bias
.include coil.spice
.include vga_core.spice
.include amp_coils.spice
.include sense.spice

.subckt channel rf_inp rf_inn rf_outp rf_outn vdd vss clk code4 code3 code2 code1 code0 cmp_out sense_en

* switch drivers
xdrv4 code4 b4 bn4 vdd vss sw_drv
xdrv3 code3 b3 bn3 vdd vss sw_drv
xdrv2 code2 b2 bn2 vdd vss sw_drv
xdrv1 code1 b1 bn1 vdd vss sw_drv
xdrv0 code0 b0 bn0 vdd vss sw_drv

* signal path
xcore rf_inp rf_inn rf_outp rf_outn b4 b3 b2 bn4 bn3 bn2 bn1 bn0 basep basen collp colln bias vdd vss vga_core
xcoils basep basen collp colln bias vdd vss amp_coils

* level detection and comparison, awake while sense_en is high
xsense rf_inp rf_inn rf_outp rf_outn clk cmp_out sense_en bn4 vbp vdd vss sense

xbias vdd vss bias vbp bias_ptat
.ends channel
