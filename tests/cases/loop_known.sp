* Known answers for the loop measurements: two-pole linear networks stand in for the loops.
* Each loop gain is T = A / ((1 + s / 2 pi fp1) (1 + s / 2 pi fp2)); A is chosen by configuration
* (rst_on, int_on), as the bench's switches are.

.param rst_on=1 int_on=0
.param a_rdm=100 a_idm=300 a_rcm=50 a_icm=80 a_iin=40 a_ihd=60
.param fp1=10k fp2=10meg
.param a_dm={rst_on * a_rdm + (1 - rst_on) * a_idm}
.param a_cm={rst_on * a_rcm + (1 - rst_on) * a_icm}
.param a_in={int_on * a_iin + (1 - int_on) * a_ihd}
.param c1={1 / (6.283185307 * 1k * fp1)} c2={1 / (6.283185307 * 1k * fp2)}

* Differential loop: broken between (gp, gn) and (sump, sumn)
vinjp gp 0 dc 0 ac 0
vinjn gn 0 dc 0 ac 0
g1 0 x1 gp gn {a_dm / 1k}
r1 x1 0 1k
c1 x1 0 {c1}
g2 0 y1 x1 0 1m
r2 y1 0 1k
c2 y1 0 {c2}
esp sump 0 y1 0 -0.5
esn sumn 0 y1 0 0.5

* Output CMFB loop: broken between gcm and cmfb
vinjc gcm 0 dc 0 ac 0
g3 0 x3 gcm 0 {a_cm / 1k}
r3 x3 0 1k
c3 x3 0 {c1}
g4 0 y3 x3 0 1m
r4 y3 0 1k
c4 y3 0 {c2}
ecm cmfb 0 y3 0 -1

* Input common-mode loop, closed: the summing nodes follow vcm as T / (1 + T)
vvcmac vcm 0 dc 0 ac 0
.subckt icm_stand_in vcm
g5 0 x5 vcm m {a_in / 1k}
r5 x5 0 1k
c5 x5 0 {c1}
g6 0 m x5 0 1m
r6 m 0 1k
c6 m 0 {c2}
esp sump 0 m 0 1
esn sumn 0 m 0 1
.ends
xint vcm icm_stand_in

.include ../../benches/loop_measure.inc
.end
