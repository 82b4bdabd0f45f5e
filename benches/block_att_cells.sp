attenuator cells alone: each section in both states between 100 ohm differential source and load
* Figures at 30 GHz, per section X in p5 1 2 4 8:
*   attX_dph_deg   insertion phase of the attenuating state less that of the through state
*   attX_step_db   loss of the attenuating state less that of the through state
*   attX_thru_db   loss of the through state
* Gates are driven straight from vdd and 0: b = vdd is the through state.
.include ../spice/att5.spice

vdd hi 0 {vdd}

* one copy of every section in each state; state t: b = vdd, bn = 0; state a: b = 0, bn = vdd
vspt8 spt8 0 dc 0 ac 0.5
vsnt8 snt8 0 dc 0 ac -0.5
rspt8 spt8 it8p 50
rsnt8 snt8 it8n 50
xt8 it8p it8n ot8p ot8n hi 0 0 att_8
rlpt8 ot8p 0 50
rlnt8 ot8n 0 50
vspa8 spa8 0 dc 0 ac 0.5
vsna8 sna8 0 dc 0 ac -0.5
rspa8 spa8 ia8p 50
rsna8 sna8 ia8n 50
xa8 ia8p ia8n oa8p oa8n 0 hi 0 att_8
rlpa8 oa8p 0 50
rlna8 oa8n 0 50

vspt4 spt4 0 dc 0 ac 0.5
vsnt4 snt4 0 dc 0 ac -0.5
rspt4 spt4 it4p 50
rsnt4 snt4 it4n 50
xt4 it4p it4n ot4p ot4n hi 0 0 att_4
rlpt4 ot4p 0 50
rlnt4 ot4n 0 50
vspa4 spa4 0 dc 0 ac 0.5
vsna4 sna4 0 dc 0 ac -0.5
rspa4 spa4 ia4p 50
rsna4 sna4 ia4n 50
xa4 ia4p ia4n oa4p oa4n 0 hi 0 att_4
rlpa4 oa4p 0 50
rlna4 oa4n 0 50

vspt2 spt2 0 dc 0 ac 0.5
vsnt2 snt2 0 dc 0 ac -0.5
rspt2 spt2 it2p 50
rsnt2 snt2 it2n 50
xt2 it2p it2n ot2p ot2n hi 0 0 att_2
rlpt2 ot2p 0 50
rlnt2 ot2n 0 50
vspa2 spa2 0 dc 0 ac 0.5
vsna2 sna2 0 dc 0 ac -0.5
rspa2 spa2 ia2p 50
rsna2 sna2 ia2n 50
xa2 ia2p ia2n oa2p oa2n 0 hi 0 att_2
rlpa2 oa2p 0 50
rlna2 oa2n 0 50

vspt1 spt1 0 dc 0 ac 0.5
vsnt1 snt1 0 dc 0 ac -0.5
rspt1 spt1 it1p 50
rsnt1 snt1 it1n 50
xt1 it1p it1n ot1p ot1n hi 0 0 att_1
rlpt1 ot1p 0 50
rlnt1 ot1n 0 50
vspa1 spa1 0 dc 0 ac 0.5
vsna1 sna1 0 dc 0 ac -0.5
rspa1 spa1 ia1p 50
rsna1 sna1 ia1n 50
xa1 ia1p ia1n oa1p oa1n 0 hi 0 att_1
rlpa1 oa1p 0 50
rlna1 oa1n 0 50

vsptp5 sptp5 0 dc 0 ac 0.5
vsntp5 sntp5 0 dc 0 ac -0.5
rsptp5 sptp5 itp5p 50
rsntp5 sntp5 itp5n 50
xtp5 itp5p itp5n otp5p otp5n hi 0 0 att_p5
rlptp5 otp5p 0 50
rlntp5 otp5n 0 50
vspap5 spap5 0 dc 0 ac 0.5
vsnap5 snap5 0 dc 0 ac -0.5
rspap5 spap5 iap5p 50
rsnap5 snap5 iap5n 50
xap5 iap5p iap5n oap5p oap5n 0 hi 0 att_p5
rlpap5 oap5p 0 50
rlnap5 oap5n 0 50

.control
ac lin 1 30e9 30e9
let st8 = 2*(v(ot8p)-v(ot8n))
let sa8 = 2*(v(oa8p)-v(oa8n))
let att8_dph_deg = 180/pi*ph(sa8/st8)
let att8_step_db = db(st8) - db(sa8)
let att8_thru_db = -db(st8)
print att8_dph_deg att8_step_db att8_thru_db
let st4 = 2*(v(ot4p)-v(ot4n))
let sa4 = 2*(v(oa4p)-v(oa4n))
let att4_dph_deg = 180/pi*ph(sa4/st4)
let att4_step_db = db(st4) - db(sa4)
let att4_thru_db = -db(st4)
print att4_dph_deg att4_step_db att4_thru_db
let st2 = 2*(v(ot2p)-v(ot2n))
let sa2 = 2*(v(oa2p)-v(oa2n))
let att2_dph_deg = 180/pi*ph(sa2/st2)
let att2_step_db = db(st2) - db(sa2)
let att2_thru_db = -db(st2)
print att2_dph_deg att2_step_db att2_thru_db
let st1 = 2*(v(ot1p)-v(ot1n))
let sa1 = 2*(v(oa1p)-v(oa1n))
let att1_dph_deg = 180/pi*ph(sa1/st1)
let att1_step_db = db(st1) - db(sa1)
let att1_thru_db = -db(st1)
print att1_dph_deg att1_step_db att1_thru_db
let stp5 = 2*(v(otp5p)-v(otp5n))
let sap5 = 2*(v(oap5p)-v(oap5n))
let attp5_dph_deg = 180/pi*ph(sap5/stp5)
let attp5_step_db = db(stp5) - db(sap5)
let attp5_thru_db = -db(stp5)
print attp5_dph_deg attp5_step_db attp5_thru_db
.endc
.end
