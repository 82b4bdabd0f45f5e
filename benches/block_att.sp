attenuator block: att5 and five sw_drv between a 100 ohm differential source and load
* Figures, at 30 GHz unless named otherwise:
*   att_top_loss_db       loss at code 31
*   att_top_loss_max_db   worst loss at code 31 from 28 to 32 GHz
*   att_low_loss_db       loss at code 0
*   att_step_min_db, att_step_max_db            the 31 code-to-code steps
*   att_step_near_min_db, att_step_near_max_db  the steps from code 12 to code 29
*   att_step_far_min_db, att_step_far_max_db    the other steps
*   att_loop_step_near_min_db, att_loop_step_near_max_db  the same steps of V(out)/V(in), as the loop sees them
*   att_pt_min_db, att_pt_max_db, att_pt_span_db  port term 20 log|1+Sdd11| over codes 12 to 29
*   att_pt_top_db         port term at code 31
*   att_phase_spread_deg  peak-to-peak insertion phase over the 32 codes
*   att_s11_max_db        worst |Sdd11| over the codes, 28 to 32 GHz
*   gate_settle_ns        slowest switch gate to within 2 % of its final voltage after d changes
* S-parameters come from a differential EMF of 1 V, 50 ohm a side, into 50 ohm a side:
* Sdd21 = 2 Vout,diff / EMF, Sdd11 = 2 Vin,diff / EMF - 1, so 1 + Sdd11 = 2 Vin,diff / EMF.
.include ../spice/att5.spice

vdd vdd 0 {vdd}
* code bits from real sources with 50 ps edges: dc sets the code for .ac, the pwl steps
* every bit from 0 to 1 at 1 ns and back at 6 ns for the settling run
vd4 d4 0 dc 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
vd3 d3 0 dc 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
vd2 d2 0 dc 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
vd1 d1 0 dc 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
vd0 d0 0 dc 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
xdrv4 d4 b4 bn4 vdd 0 sw_drv
xdrv3 d3 b3 bn3 vdd 0 sw_drv
xdrv2 d2 b2 bn2 vdd 0 sw_drv
xdrv1 d1 b1 bn1 vdd 0 sw_drv
xdrv0 d0 b0 bn0 vdd 0 sw_drv

xatt inp inn outp outn b4 b3 b2 bn4 bn3 bn2 bn1 bn0 0 att5

* 100 ohm differential source and load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50

.control
set noaskquit
let vsup = @vdd[dc]
setplot const
let lossv = vector(32)
let loopv = vector(32)
let ptv = vector(32)
let rev = vector(32)
let imv = vector(32)
let s11v = vector(32)
let topw = 0
let code = 0
while code < 32
  let b4v = (floor(code/16) - 2*floor(code/32))*vsup
  let b3v = (floor(code/8) - 2*floor(code/16))*vsup
  let b2v = (floor(code/4) - 2*floor(code/8))*vsup
  let b1v = (floor(code/2) - 2*floor(code/4))*vsup
  let b0v = (code - 2*floor(code/2))*vsup
  alter vd4 dc = b4v
  alter vd3 dc = b3v
  alter vd2 dc = b2v
  alter vd1 dc = b1v
  alter vd0 dc = b0v
  ac lin 9 28e9 32e9
  let s21 = 2*(v(outp)-v(outn))
  let s11 = 2*(v(inp)-v(inn)) - 1
  let k = const.code
  let const.lossv[k] = -db(s21[4])
  let const.loopv[k] = -db((v(outp)[4]-v(outn)[4])/(v(inp)[4]-v(inn)[4]))
  let const.ptv[k] = db(1 + s11[4])
  let const.rev[k] = real(s21[4])
  let const.imv[k] = imag(s21[4])
  let const.s11v[k] = vecmax(db(s11))
  if k = 31
    let const.topw = vecmax(-db(s21))
  end
  destroy
  setplot const
  let code = code + 1
end
let att_top_loss_db = lossv[31]
let att_top_loss_max_db = topw
let att_low_loss_db = lossv[0]

* step from code c to c+1 is the loss of c less the loss of c+1
let stepv = lossv[0,30] - lossv[1,31]
let loopstepv = loopv[0,30] - loopv[1,31]
let nearv = stepv[12,28]
let loopnearv = loopstepv[12,28]
let farlow = stepv[0,11]
let farhigh = stepv[29,30]
let att_step_min_db = vecmin(stepv)
let att_step_max_db = vecmax(stepv)
let att_step_near_min_db = vecmin(nearv)
let att_step_near_max_db = vecmax(nearv)
let att_step_far_min_db = min(vecmin(farlow), vecmin(farhigh))
let att_step_far_max_db = max(vecmax(farlow), vecmax(farhigh))
let att_loop_step_near_min_db = vecmin(loopnearv)
let att_loop_step_near_max_db = vecmax(loopnearv)

let ptnear = ptv[12,29]
let att_pt_min_db = vecmin(ptnear)
let att_pt_max_db = vecmax(ptnear)
let att_pt_span_db = att_pt_max_db - att_pt_min_db
let att_pt_top_db = ptv[31]

* insertion phase of each code against code 31, in degrees
let zr = (rev + j(imv))/(rev[31] + j(imv[31]))
let phv = 180/pi*ph(zr)
let att_phase_spread_deg = vecmax(phv) - vecmin(phv)
let att_s11_max_db = vecmax(s11v)
print att_top_loss_db att_top_loss_max_db att_low_loss_db
print att_step_min_db att_step_max_db att_step_near_min_db att_step_near_max_db att_step_far_min_db att_step_far_max_db
print att_loop_step_near_min_db att_loop_step_near_max_db
print att_pt_min_db att_pt_max_db att_pt_span_db att_pt_top_db
print att_phase_spread_deg att_s11_max_db
print stepv
print ptv
print phv

* gate settling: all five bits step 0 -> 1 at 1 ns (bypass gates rise, shunt gates fall)
* and back at 6 ns; each gate is timed from d4 crossing vdd/2 to its entry into 2 % of vdd
tran 2p 11n
let vd = vsup
meas tran t_up when v(d4)={vd/2} rise=1
meas tran t_dn when v(d4)={vd/2} fall=1
meas tran b8r when v(xatt.x8.gsp)={0.98*vd} rise=1
meas tran b8f when v(xatt.x8.gsp)={0.02*vd} fall=1
meas tran s8f when v(xatt.x8.gain)={0.02*vd} fall=1
meas tran s8r when v(xatt.x8.gain)={0.98*vd} rise=1
meas tran b4r when v(xatt.x4.gsp)={0.98*vd} rise=1
meas tran b4f when v(xatt.x4.gsp)={0.02*vd} fall=1
meas tran s4f when v(xatt.x4.gain)={0.02*vd} fall=1
meas tran s4r when v(xatt.x4.gain)={0.98*vd} rise=1
meas tran b2r when v(xatt.x2.gsp)={0.98*vd} rise=1
meas tran b2f when v(xatt.x2.gsp)={0.02*vd} fall=1
meas tran s2f when v(xatt.x2.gain)={0.02*vd} fall=1
meas tran s2r when v(xatt.x2.gain)={0.98*vd} rise=1
meas tran s1f when v(xatt.x1.gs)={0.02*vd} fall=1
meas tran s1r when v(xatt.x1.gs)={0.98*vd} rise=1
meas tran s0f when v(xatt.xp5.gs)={0.02*vd} fall=1
meas tran s0r when v(xatt.xp5.gs)={0.98*vd} rise=1
let up8 = max(b8r, s8f) - t_up
let dn8 = max(b8f, s8r) - t_dn
let up4 = max(b4r, s4f) - t_up
let dn4 = max(b4f, s4r) - t_dn
let up2 = max(b2r, s2f) - t_up
let dn2 = max(b2f, s2r) - t_dn
let up1 = s1f - t_up
let dn1 = s1r - t_dn
let up0 = s0f - t_up
let dn0 = s0r - t_dn
let gate_settle_ns = 1e9*max(max(max(max(up8, dn8), max(up4, dn4)), max(max(up2, dn2), max(up1, dn1))), max(up0, dn0))
print gate_settle_ns
.endc
.end
