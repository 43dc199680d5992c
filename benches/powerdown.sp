* Power-down of the channel's analog blocks: supply current with pd high, and the wake-up after pd falls

.include $ROOT/spice/rdo_channel.spice
.param cp=121f cd=121f ctx=0.5p c_a=0 c_b=0

* Reset clocks from power-up, pd for 24 us, then 12 us of reset clocks: the read is never started
.param nint_value=8 pd_level=1 t_on=4.26u t_off=28.26u t_end=40.26u t_release=100u
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_end={t_end}
.csparam t_sample=0.989u
.csparam t_clock=0.5u

.include $ROOT/benches/powerdown_stimulus.inc

.tran 1n {t_end} 0 10n

* Bias currents from the output sinks of rdo_bias, so no ammeter goes into rdo_analog
.control
set num_threads=1
save i(vsup) v(xana.vcm) v(xana.thp) v(xana.thn) v(outp) v(outn)
save @m.xana.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
save @m.xana.xbias.xmn4a.msky130_fd_pr__nfet_01v8[id] @m.xana.xbias.xmn4b.msky130_fd_pr__nfet_01v8[id]
run
let idd = -i(vsup)
let ibi = @m.xana.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
let ibo = @m.xana.xbias.xmn4a.msky130_fd_pr__nfet_01v8[id] + @m.xana.xbias.xmn4b.msky130_fd_pr__nfet_01v8[id]
let vcm = v(xana.vcm)
let thp = v(xana.thp)
let thn = v(xana.thn)
let ocm = (v(outp) + v(outn)) / 2
.endc
.include $ROOT/benches/powerdown_measure.inc
.end
