* Measurement of the offset bench: the differential output just before the decision, in fF at the input
.control
set num_threads=1
save v(outp) v(outn) v(pcint) v(pvdd)
run
* The comparators fire on the clock's rising edge at 8 us; the output is taken 50 ns before
let vd = v(outp) - v(outn)
meas tran vd_end find vd at=7.95u
let ff_per_volt = v(pcint)[0] / (8 * v(pvdd)[0])
let offset_ff = vd_end * ff_per_volt
let offset_mv = vd_end * 1000
echo "offset_mv = $&offset_mv"
echo "offset_ff = $&offset_ff"
.endc
