* Known answers for the power-down measurements: sources stand in for the supply current, the bias
* currents, VCM, the thresholds and the core's output common mode. pd is high from 4.26 to 28.26 us
* and the signals are sampled at 0.989 us + k * 0.5 us. The bias currents come back linearly in
* 1 us and are in band from the sample at 1.229 us after pd falls, VCM and the thresholds from
* 2.729 us and the output common mode, which ramps back in ocm_us, from 4.229 us. Spikes after each
* rising clock edge fall between the samples.

.param idd_pd=0.2u idd_late=0 ibo_pd=0 ib_us=1 vcm_pd=1.8 ocm_us=4 ocm_end=0.9

.param t_on=4.26u t_off=28.26u t_end=48.26u
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_end={t_end}
.csparam t_sample=0.989u
.csparam t_clock=0.5u

vidd nidd 0 pwl(0 100u {t_on} 100u {t_on + 2n} {idd_pd} {t_off - 4u} {idd_pd}
+ {t_off - 4u + 2n} {idd_pd + idd_late} {t_off} {idd_pd + idd_late} {t_off + 2n} 100u)
vibo nibo 0 pwl(0 10u {t_on} 10u {t_on + 2n} {ibo_pd} {t_off} {ibo_pd} {t_off + ib_us * 1u} 10u)
vibi nibi 0 pwl(0 5u {t_on} 5u {t_on + 2n} 0 {t_off} 0 {t_off + ib_us * 1u} 5u)
vvcm nvcm 0 pwl(0 0.9 {t_on} 0.9 {t_on + 2n} {vcm_pd} {t_off} {vcm_pd} {t_off + 0.3u} {0.9 + (vcm_pd - 0.9) / 18}
+ {t_off + 2.3u} 0.9)
vthp nthp nvcm 48m
vthn nthn nvcm -48m
vocm nocm_ramp 0 pwl(0 0.9 {t_on} 0.9 {t_on + 2n} 0.5 {t_off} 0.5 {t_off + ocm_us * 1u} 0.9
+ {t_end - 4u} 0.9 {t_end - 2u} {ocm_end})
vspike nocm nocm_ramp pulse(0 10m 0.999u 1n 1n 20n 500n)

.tran 10n {t_end} 0 10n
.control
run
let idd = v(nidd)
let ibo = v(nibo)
let ibi = v(nibi)
let vcm = v(nvcm)
let thp = v(nthp)
let thn = v(nthn)
let ocm = v(nocm)
.endc
.include ../../benches/powerdown_measure.inc
.end
