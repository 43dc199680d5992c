* Measurement of the model's read decks: the differential output at t_sample, just before the
* comparators fire. The deck sets t_sample with .csparam.
.control
set num_threads=1
save v(outp) v(outn)
run
let vd = v(outp) - v(outn)
meas tran read_vd find vd at=$&t_sample
let read_mv = read_vd * 1e3
echo "read_mv = $&read_mv"
.endc
