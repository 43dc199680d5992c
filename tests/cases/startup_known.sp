* Known answers for the startup measurements: sources stand in for the supply and the bias currents.
* The supply reaches 90% at 0.9 us. ibo rises to 12 uA at 2 us and falls to 10 uA at 3 us, so it
* leaves the 5% band last at 2.75 us; ibi reaches 4.75 uA, 5% under its 5 uA, at 1 + 0.95 * ti_us.

.param vdd=1.8 ramp_us=1 io_end=10u ti_us=1.2

vsup vdd 0 pwl(0 0 1u {vdd})
imo 0 a pwl(0 0 1u 0 2u 12u 3u {io_end})
vmo a 0 0
imi 0 b pwl(0 0 1u 0 {1u + ti_us * 1u} 5u)
vmi b 0 0

vpv pvdd 0 {vdd}
vpr pramp 0 {ramp_us}
.tran 10n 31u 0 10n

.include ../../benches/startup_measure.inc
.end
