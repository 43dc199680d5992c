* Known answers for the loop measurements: series RLC sections stand in for the loops. A capacitor's
* voltage gives a second-order step of damping z, the voltage across R and L the response to charge
* on the loop's output, J (1 - step). The run ends at tstop.

.param z_idm=0.5 z_iin=0.4 z_icm=0.6 z_rdm=0.35 z_rcm=0.7 z_rin=0.45 z_hin=0.55
.param a_idm=6m a_iin=-4m a_icm=-7m a_rdm=8m a_rcm=7m a_vcm=2m g_rin=1 g_hin=3 r_vcm=2k
.param tstop=3.96u
.param l=1u c_fast=63.3p c_slow=396p
.param t_integrating_dm=0.5u t_integrating_icmfb=1u t_integrating_cmfb=1.5u
.param t_reset_dm=2u t_reset_cmfb=2.5u t_reset_icmfb=3u t_hold_icmfb=3.5u
.csparam t_integrating_dm={t_integrating_dm}
.csparam t_integrating_icmfb={t_integrating_icmfb}
.csparam t_integrating_cmfb={t_integrating_cmfb}
.csparam t_reset_dm={t_reset_dm}
.csparam t_reset_cmfb={t_reset_cmfb}
.csparam t_reset_icmfb={t_reset_icmfb}
.csparam t_hold_icmfb={t_hold_icmfb}
.csparam window=450n

* Steps: differential output, integrating
vsidm sidm 0 pwl(0 0 {t_integrating_dm} 0 {t_integrating_dm + 2n} {a_idm})
ridm sidm midm {2 * z_idm * sqrt(l / c_fast)}
lidm midm nidm {l}
cidm nidm 0 {c_fast}

* Steps: input common-mode loop, integrating
vsiin siin 0 pwl(0 0 {t_integrating_icmfb} 0 {t_integrating_icmfb + 2n} {a_iin})
riin siin miin {2 * z_iin * sqrt(l / c_slow)}
liin miin niin {l}
ciin niin 0 {c_slow}

* Charge on the outputs: common mode, integrating
vsicm sicm 0 pwl(0 0 {t_integrating_cmfb} 0 {t_integrating_cmfb + 2n} {a_icm})
cicm sicm nicm {c_fast}
ricm nicm micm {2 * z_icm * sqrt(l / c_fast)}
licm micm 0 {l}

* Charge on the outputs: differential and common mode, reset
vsrdm srdm 0 pwl(0 0 {t_reset_dm} 0 {t_reset_dm + 2n} {a_rdm})
crdm srdm nrdm {c_fast}
rrdm nrdm mrdm {2 * z_rdm * sqrt(l / c_fast)}
lrdm mrdm 0 {l}
vsrcm srcm 0 pwl(0 0 {t_reset_cmfb} 0 {t_reset_cmfb + 2n} {a_rcm})
crcm srcm nrcm {c_fast}
rrcm nrcm mrcm {2 * z_rcm * sqrt(l / c_fast)}
lrcm mrcm 0 {l}

* VCM steps by a_vcm with a first-order rise of r_vcm * 1 pF and stays, as the bench's step
* through a resistor into the ladder; the input common-mode loop follows it with gain g_rin in reset
vsvcm svcm 0 pwl(0 0 {t_reset_icmfb} 0 {t_reset_icmfb + 2n} {a_vcm})
rvcm svcm dvcm {r_vcm}
cvcm dvcm 0 1p
bsrin srin 0 v={g_rin} * v(dvcm)
rrin srin mrin {2 * z_rin * sqrt(l / c_slow)}
lrin mrin nrin {l}
crin nrin 0 {c_slow}

* VCM steps again in the hold, and the loop moves icm to a new level, g_hin times the step
vshvcm shvcm 0 pwl(0 0 {t_hold_icmfb} 0 {t_hold_icmfb + 2n} {a_vcm})
rhvcm shvcm dhvcm {r_vcm}
chvcm dhvcm 0 1p
bshin shin 0 v={g_hin} * v(dhvcm)
rhin shin mhin {2 * z_hin * sqrt(l / c_slow)}
lhin mhin nhin {l}
chin nhin 0 {c_slow}

bvcm vcm 0 v=0.9 + v(dvcm) + v(dhvcm)

boutp outp 0 v=0.9 + v(nicm) + v(nrcm) + (v(nidm) + v(nrdm)) / 2
boutn outn 0 v=0.9 + v(nicm) + v(nrcm) - (v(nidm) + v(nrdm)) / 2

.subckt icmfb_stand_in niin nrin nhin
bicm icm 0 v=0.7 + v(niin) + v(nrin) + v(nhin)
.ends

.subckt core_stand_in niin nrin nhin
xicmfb niin nrin nhin icmfb_stand_in
.ends

xint niin nrin nhin core_stand_in

.tran 0.5n {tstop}

.include ../../benches/loop_measure.inc
.end
