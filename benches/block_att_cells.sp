attenuator cells alone: each section in both states between 100 ohm differential source and load
* Figures at 30 GHz, per section X in p5 1 2 4 8:
*   attX_dph_deg   insertion phase of the attenuating state less that of the through state
*   attX_step_db   loss of the attenuating state less that of the through state
*   attX_thru_db   loss of the through state
*   attX_s11t_db, attX_s11a_db   |Sdd11| in the through and the attenuating state
*   attX_s22t_db, attX_s22a_db   |Sdd22| in the same states
*   attX_ret, attX_rea           real part of Sdd11 in the two states
*   attX_dre       real part of Sdd11, attenuating less through
* Gates are driven straight from vdd and 0: b = vdd is the through state.
.include ../spice/att5.spice

vdd hi 0 {vdd}

* one copy of every section in each state; state t: b = vdd, bn = 0; state a: b = 0, bn = vdd
* the output copies (o) drive the output port to read Sdd22
vspt8 spt8 0 dc 0 ac 0.5
vsnt8 snt8 0 dc 0 ac -0.5
rspt8 spt8 it8p 50
rsnt8 snt8 it8n 50
xt8 it8p it8n ot8p ot8n hi 0 0 att_8
rlpt8 ot8p 0 50
rlnt8 ot8n 0 50
riprt8 irt8p 0 50
rinrt8 irt8n 0 50
xrt8 irt8p irt8n ort8p ort8n hi 0 0 att_8
vsprt8 sprt8 0 dc 0 ac 0.5
vsnrt8 snrt8 0 dc 0 ac -0.5
rsprt8 sprt8 ort8p 50
rsnrt8 snrt8 ort8n 50
vspa8 spa8 0 dc 0 ac 0.5
vsna8 sna8 0 dc 0 ac -0.5
rspa8 spa8 ia8p 50
rsna8 sna8 ia8n 50
xa8 ia8p ia8n oa8p oa8n 0 hi 0 att_8
rlpa8 oa8p 0 50
rlna8 oa8n 0 50
ripra8 ira8p 0 50
rinra8 ira8n 0 50
xra8 ira8p ira8n ora8p ora8n 0 hi 0 att_8
vspra8 spra8 0 dc 0 ac 0.5
vsnra8 snra8 0 dc 0 ac -0.5
rspra8 spra8 ora8p 50
rsnra8 snra8 ora8n 50

vspt4 spt4 0 dc 0 ac 0.5
vsnt4 snt4 0 dc 0 ac -0.5
rspt4 spt4 it4p 50
rsnt4 snt4 it4n 50
xt4 it4p it4n ot4p ot4n hi 0 0 att_4
rlpt4 ot4p 0 50
rlnt4 ot4n 0 50
riprt4 irt4p 0 50
rinrt4 irt4n 0 50
xrt4 irt4p irt4n ort4p ort4n hi 0 0 att_4
vsprt4 sprt4 0 dc 0 ac 0.5
vsnrt4 snrt4 0 dc 0 ac -0.5
rsprt4 sprt4 ort4p 50
rsnrt4 snrt4 ort4n 50
vspa4 spa4 0 dc 0 ac 0.5
vsna4 sna4 0 dc 0 ac -0.5
rspa4 spa4 ia4p 50
rsna4 sna4 ia4n 50
xa4 ia4p ia4n oa4p oa4n 0 hi 0 att_4
rlpa4 oa4p 0 50
rlna4 oa4n 0 50
ripra4 ira4p 0 50
rinra4 ira4n 0 50
xra4 ira4p ira4n ora4p ora4n 0 hi 0 att_4
vspra4 spra4 0 dc 0 ac 0.5
vsnra4 snra4 0 dc 0 ac -0.5
rspra4 spra4 ora4p 50
rsnra4 snra4 ora4n 50

vspt2 spt2 0 dc 0 ac 0.5
vsnt2 snt2 0 dc 0 ac -0.5
rspt2 spt2 it2p 50
rsnt2 snt2 it2n 50
xt2 it2p it2n ot2p ot2n hi 0 0 att_2
rlpt2 ot2p 0 50
rlnt2 ot2n 0 50
riprt2 irt2p 0 50
rinrt2 irt2n 0 50
xrt2 irt2p irt2n ort2p ort2n hi 0 0 att_2
vsprt2 sprt2 0 dc 0 ac 0.5
vsnrt2 snrt2 0 dc 0 ac -0.5
rsprt2 sprt2 ort2p 50
rsnrt2 snrt2 ort2n 50
vspa2 spa2 0 dc 0 ac 0.5
vsna2 sna2 0 dc 0 ac -0.5
rspa2 spa2 ia2p 50
rsna2 sna2 ia2n 50
xa2 ia2p ia2n oa2p oa2n 0 hi 0 att_2
rlpa2 oa2p 0 50
rlna2 oa2n 0 50
ripra2 ira2p 0 50
rinra2 ira2n 0 50
xra2 ira2p ira2n ora2p ora2n 0 hi 0 att_2
vspra2 spra2 0 dc 0 ac 0.5
vsnra2 snra2 0 dc 0 ac -0.5
rspra2 spra2 ora2p 50
rsnra2 snra2 ora2n 50

vspt1 spt1 0 dc 0 ac 0.5
vsnt1 snt1 0 dc 0 ac -0.5
rspt1 spt1 it1p 50
rsnt1 snt1 it1n 50
xt1 it1p it1n 0 0 att_1
rlpt1 it1p 0 50
rlnt1 it1n 0 50
riprt1 irt1p 0 50
rinrt1 irt1n 0 50
xrt1 irt1p irt1n 0 0 att_1
vsprt1 sprt1 0 dc 0 ac 0.5
vsnrt1 snrt1 0 dc 0 ac -0.5
rsprt1 sprt1 irt1p 50
rsnrt1 snrt1 irt1n 50
vspa1 spa1 0 dc 0 ac 0.5
vsna1 sna1 0 dc 0 ac -0.5
rspa1 spa1 ia1p 50
rsna1 sna1 ia1n 50
xa1 ia1p ia1n hi 0 att_1
rlpa1 ia1p 0 50
rlna1 ia1n 0 50
ripra1 ira1p 0 50
rinra1 ira1n 0 50
xra1 ira1p ira1n hi 0 att_1
vspra1 spra1 0 dc 0 ac 0.5
vsnra1 snra1 0 dc 0 ac -0.5
rspra1 spra1 ira1p 50
rsnra1 snra1 ira1n 50

vsptp5 sptp5 0 dc 0 ac 0.5
vsntp5 sntp5 0 dc 0 ac -0.5
rsptp5 sptp5 itp5p 50
rsntp5 sntp5 itp5n 50
xtp5 itp5p itp5n 0 0 att_p5
rlptp5 itp5p 0 50
rlntp5 itp5n 0 50
riprtp5 irtp5p 0 50
rinrtp5 irtp5n 0 50
xrtp5 irtp5p irtp5n 0 0 att_p5
vsprtp5 sprtp5 0 dc 0 ac 0.5
vsnrtp5 snrtp5 0 dc 0 ac -0.5
rsprtp5 sprtp5 irtp5p 50
rsnrtp5 snrtp5 irtp5n 50
vspap5 spap5 0 dc 0 ac 0.5
vsnap5 snap5 0 dc 0 ac -0.5
rspap5 spap5 iap5p 50
rsnap5 snap5 iap5n 50
xap5 iap5p iap5n hi 0 att_p5
rlpap5 iap5p 0 50
rlnap5 iap5n 0 50
riprap5 irap5p 0 50
rinrap5 irap5n 0 50
xrap5 irap5p irap5n hi 0 att_p5
vsprap5 sprap5 0 dc 0 ac 0.5
vsnrap5 snrap5 0 dc 0 ac -0.5
rsprap5 sprap5 irap5p 50
rsnrap5 snrap5 irap5n 50

.control
ac lin 1 30e9 30e9
let st8 = 2*(v(ot8p)-v(ot8n))
let sa8 = 2*(v(oa8p)-v(oa8n))
let rt8 = 2*(v(it8p)-v(it8n)) - 1
let ra8 = 2*(v(ia8p)-v(ia8n)) - 1
let qt8 = 2*(v(ort8p)-v(ort8n)) - 1
let qa8 = 2*(v(ora8p)-v(ora8n)) - 1
let att8_dph_deg = 180/pi*ph(sa8/st8)
let att8_step_db = db(st8) - db(sa8)
let att8_thru_db = -db(st8)
let att8_s11t_db = db(rt8)
let att8_s11a_db = db(ra8)
let att8_s22t_db = db(qt8)
let att8_s22a_db = db(qa8)
let att8_ret = real(rt8)
let att8_rea = real(ra8)
let att8_dre = real(ra8) - real(rt8)
print att8_dph_deg att8_step_db att8_thru_db att8_s11t_db att8_s11a_db att8_s22t_db att8_s22a_db att8_ret att8_rea att8_dre
let st4 = 2*(v(ot4p)-v(ot4n))
let sa4 = 2*(v(oa4p)-v(oa4n))
let rt4 = 2*(v(it4p)-v(it4n)) - 1
let ra4 = 2*(v(ia4p)-v(ia4n)) - 1
let qt4 = 2*(v(ort4p)-v(ort4n)) - 1
let qa4 = 2*(v(ora4p)-v(ora4n)) - 1
let att4_dph_deg = 180/pi*ph(sa4/st4)
let att4_step_db = db(st4) - db(sa4)
let att4_thru_db = -db(st4)
let att4_s11t_db = db(rt4)
let att4_s11a_db = db(ra4)
let att4_s22t_db = db(qt4)
let att4_s22a_db = db(qa4)
let att4_ret = real(rt4)
let att4_rea = real(ra4)
let att4_dre = real(ra4) - real(rt4)
print att4_dph_deg att4_step_db att4_thru_db att4_s11t_db att4_s11a_db att4_s22t_db att4_s22a_db att4_ret att4_rea att4_dre
let st2 = 2*(v(ot2p)-v(ot2n))
let sa2 = 2*(v(oa2p)-v(oa2n))
let rt2 = 2*(v(it2p)-v(it2n)) - 1
let ra2 = 2*(v(ia2p)-v(ia2n)) - 1
let qt2 = 2*(v(ort2p)-v(ort2n)) - 1
let qa2 = 2*(v(ora2p)-v(ora2n)) - 1
let att2_dph_deg = 180/pi*ph(sa2/st2)
let att2_step_db = db(st2) - db(sa2)
let att2_thru_db = -db(st2)
let att2_s11t_db = db(rt2)
let att2_s11a_db = db(ra2)
let att2_s22t_db = db(qt2)
let att2_s22a_db = db(qa2)
let att2_ret = real(rt2)
let att2_rea = real(ra2)
let att2_dre = real(ra2) - real(rt2)
print att2_dph_deg att2_step_db att2_thru_db att2_s11t_db att2_s11a_db att2_s22t_db att2_s22a_db att2_ret att2_rea att2_dre
let st1 = 2*(v(it1p)-v(it1n))
let sa1 = 2*(v(ia1p)-v(ia1n))
let rt1 = 2*(v(it1p)-v(it1n)) - 1
let ra1 = 2*(v(ia1p)-v(ia1n)) - 1
let qt1 = 2*(v(irt1p)-v(irt1n)) - 1
let qa1 = 2*(v(ira1p)-v(ira1n)) - 1
let att1_dph_deg = 180/pi*ph(sa1/st1)
let att1_step_db = db(st1) - db(sa1)
let att1_thru_db = -db(st1)
let att1_s11t_db = db(rt1)
let att1_s11a_db = db(ra1)
let att1_s22t_db = db(qt1)
let att1_s22a_db = db(qa1)
let att1_ret = real(rt1)
let att1_rea = real(ra1)
let att1_dre = real(ra1) - real(rt1)
print att1_dph_deg att1_step_db att1_thru_db att1_s11t_db att1_s11a_db att1_s22t_db att1_s22a_db att1_ret att1_rea att1_dre
let stp5 = 2*(v(itp5p)-v(itp5n))
let sap5 = 2*(v(iap5p)-v(iap5n))
let rtp5 = 2*(v(itp5p)-v(itp5n)) - 1
let rap5 = 2*(v(iap5p)-v(iap5n)) - 1
let qtp5 = 2*(v(irtp5p)-v(irtp5n)) - 1
let qap5 = 2*(v(irap5p)-v(irap5n)) - 1
let attp5_dph_deg = 180/pi*ph(sap5/stp5)
let attp5_step_db = db(stp5) - db(sap5)
let attp5_thru_db = -db(stp5)
let attp5_s11t_db = db(rtp5)
let attp5_s11a_db = db(rap5)
let attp5_s22t_db = db(qtp5)
let attp5_s22a_db = db(qap5)
let attp5_ret = real(rtp5)
let attp5_rea = real(rap5)
let attp5_dre = real(rap5) - real(rtp5)
print attp5_dph_deg attp5_step_db attp5_thru_db attp5_s11t_db attp5_s11a_db attp5_s22t_db attp5_s22a_db attp5_ret attp5_rea attp5_dre
.endc
.end
