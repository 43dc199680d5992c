* Measurement of the model's read decks, on the plot of the last run: the differential output at
* t_sample, just before the comparators fire, at the same point of each earlier clock back to the
* one before the first integration, and at the comparators' clock edge. The deck sets t_sample,
* t_clock and n_clocks with .csparam, and names the read in the variable read, which prefixes
* each figure (first_read_mv, first_read_3_mv, first_decide_mv).
.control
let vd = v(outp) - v(outn)
meas tran read_vd find vd at=$&t_sample
let read_mv = read_vd * 1e3
echo "{$read}_read_mv = $&read_mv"

* read_K_mv: the output after K integrating clocks
let k = 0
while k le n_clocks
  let t_k = t_sample - (n_clocks - k) * t_clock
  meas tran read_k_vd find vd at=$&t_k
  let read_k_mv = read_k_vd * 1e3
  echo "{$read}_read_{$&k}_mv = $&read_k_mv"
  let k = k + 1
end

* The edge of the decision clock kicks the outputs, and the comparators see part of it
let clock_half = vecmax(v(cmpclk)) / 2
meas tran t_decide when v(cmpclk)=$&clock_half rise=1 td=$&t_sample
meas tran decide_vd find vd at=$&t_decide
let decide_mv = decide_vd * 1e3
echo "{$read}_decide_mv = $&decide_mv"
.endc
