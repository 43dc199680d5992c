* Known answer for the hold measurement: sources stand in for the outputs, the summing nodes and
* VCM. The output steps by vstep at 2.5 us. The summing nodes' difference jumps to 4 mV, is 2.5 mV
* 240 ns later and settles at 2 mV; their mean rises 0.8 mV after the common-mode step at 2.9 us,
* which puts 5 fC on each line (0.5 V on 10 fF). The output sits at +1.5 V from 3.3 us and at
* -1.2 V from 3.6 us.

.param vstep=200m tstop=3.9u
.param t_dm=2.5u t_cm=2.9u t_high=3.3u t_low=3.6u t_end=3.9u t_phi2=240n
.csparam t_dm={t_dm}
.csparam t_cm={t_cm}
.csparam t_high={t_high}
.csparam t_low={t_low}
.csparam t_end={t_end}
.csparam t_phi2={t_phi2}

voutp outp 0 pwl(0 0.9 2.51u 0.9 2.52u {0.9 + vstep / 2} 3.31u {0.9 + vstep / 2} 3.32u 1.65 3.61u 1.65 3.62u 0.3)
voutn outn 0 pwl(0 0.9 2.51u 0.9 2.52u {0.9 - vstep / 2} 3.31u {0.9 - vstep / 2} 3.32u 0.15 3.61u 0.15 3.62u 1.5)
vvcm vcm 0 0.9

.subckt summing_stub ref
vsump sump ref pwl(0 0.9 2.51u 0.9 2.52u 0.902 2.74u 0.90125 2.8u 0.901 2.91u 0.901 2.92u 0.9018)
vsumn sumn ref pwl(0 0.9 2.51u 0.9 2.52u 0.898 2.74u 0.89875 2.8u 0.899 2.91u 0.899 2.92u 0.8998)
.ends
xint 0 summing_stub

vqrx qrx 0 pwl(0 0 2.9u 0 2.902u 0.5)
vqrxd qrxd 0 pwl(0 0 2.9u 0 2.902u 0.5)
cqrx qrx 0 10f
cqrxd qrxd 0 10f

.tran 1n {tstop} 0 2n

.include ../../benches/model_hold_measure.inc
.end
