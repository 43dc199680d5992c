* Measurements of the power-down bench: supply current in power-down and the wake-up time. The
* deck makes the vectors idd (supply current into vdd), ibo and ibi (bias currents), vcm, thp,
* thn and ocm (the core's output common mode), and sets t_on, t_off, t_end, t_sample (the first
* sample, just before a rising clock edge) and t_clock with .csparam.
.control

* Supply current: mean over the last 4 us of power-down, and the 4 us before, to prove it settled
let t_pd0 = t_off - 8u
let t_pd1 = t_off - 4u
meas tran idd_pd avg idd from=$&t_pd1 to=$&t_off
meas tran idd_pd_early avg idd from=$&t_pd0 to=$&t_pd1
let t_act = t_on - 1u
meas tran idd_act avg idd from=$&t_act to=$&t_on
if idd_pd > 1.05 * idd_pd_early + 5n
  echo "error: supply current still rising in power-down ($&idd_pd_early A, then $&idd_pd A)"
  quit 1
end

* Wake-up: every signal sampled once a clock, t_sample before each rising edge, so the clock's own
* ripple is left out. Final values are the mean of the last four samples, and four samples
* earlier must agree within a quarter of a band.
let n_samples = floor((t_end - t_sample) / t_clock) + 1
let k_first = ceil((t_off - t_sample) / t_clock)
let s_ibo = vector(n_samples)
let s_ibi = vector(n_samples)
let s_vcm = vector(n_samples)
let s_thp = vector(n_samples)
let s_thn = vector(n_samples)
let s_ocm = vector(n_samples)
let k = 0
while k < n_samples
  let t_k = t_sample + k * t_clock
  meas tran m_ibo find ibo at=$&t_k
  meas tran m_ibi find ibi at=$&t_k
  meas tran m_vcm find vcm at=$&t_k
  meas tran m_thp find thp at=$&t_k
  meas tran m_thn find thn at=$&t_k
  meas tran m_ocm find ocm at=$&t_k
  let s_ibo[k] = m_ibo
  let s_ibi[k] = m_ibi
  let s_vcm[k] = m_vcm
  let s_thp[k] = m_thp
  let s_thn[k] = m_thn
  let s_ocm[k] = m_ocm
  let k = k + 1
end
let last = n_samples - 1
let ibo_fin = mean(s_ibo[last - 3, last])
let ibi_fin = mean(s_ibi[last - 3, last])
let vcm_fin = mean(s_vcm[last - 3, last])
let thp_fin = mean(s_thp[last - 3, last])
let thn_fin = mean(s_thn[last - 3, last])
let ocm_fin = mean(s_ocm[last - 3, last])
let ibo_chk = mean(s_ibo[last - 7, last - 4])
let ibi_chk = mean(s_ibi[last - 7, last - 4])
let vcm_chk = mean(s_vcm[last - 7, last - 4])
let thp_chk = mean(s_thp[last - 7, last - 4])
let thn_chk = mean(s_thn[last - 7, last - 4])
let ocm_chk = mean(s_ocm[last - 7, last - 4])

* Bands: bias currents 1%, VCM and thresholds 1 mV, output common mode 2 mV
let band_bias = 0.01
let band_ref = 1m
let band_ocm = 2m
let drift_bias = max(abs(ibo_chk / ibo_fin - 1), abs(ibi_chk / ibi_fin - 1)) / band_bias
let drift_ref = max(max(abs(vcm_chk - vcm_fin), abs(thp_chk - thp_fin)), abs(thn_chk - thn_fin)) / band_ref
let drift_ocm = abs(ocm_chk - ocm_fin) / band_ocm
let drift = max(max(drift_bias, drift_ref), drift_ocm)
let started = min(ibo_fin, ibi_fin)
if drift > 0.25 | started < 1u
  echo "error: the channel did not settle after power-down (drift $&drift of a band, bias $&started A)"
  quit 1
end

* Bias currents in power-down, against their running values
meas tran ibo_pd avg ibo from=$&t_pd1 to=$&t_off
meas tran ibi_pd avg ibi from=$&t_pd1 to=$&t_off
let off = max(ibo_pd / ibo_fin, ibi_pd / ibi_fin)
if off > 0.01
  echo "error: bias still on in power-down ($&off of its running current)"
  quit 1
end

* Out of band: each group's last sample outside. Every group must be outside at the last sample
* before pd falls, so a group that never left its band cannot read as awake at once.
let out_bias = (abs(s_ibo / ibo_fin - 1) gt band_bias) or (abs(s_ibi / ibi_fin - 1) gt band_bias)
let out_ref = (abs(s_vcm - vcm_fin) gt band_ref) or (abs(s_thp - thp_fin) gt band_ref)
let out_ref = out_ref or (abs(s_thn - thn_fin) gt band_ref)
let out_ocm = abs(s_ocm - ocm_fin) gt band_ocm
let k_bias = -1
let k_ref = -1
let k_ocm = -1
let k = 0
while k < n_samples
  if out_bias[k] > 0.5
    let k_bias = k
  end
  if out_ref[k] > 0.5
    let k_ref = k
  end
  if out_ocm[k] > 0.5
    let k_ocm = k
  end
  let k = k + 1
end
if min(min(k_bias, k_ref), k_ocm) < k_first - 1
  echo "error: a signal stayed in its band through power-down"
  quit 1
end

* Wake-up: from pd falling to the first sample after which every sample is in band
let wake_bias_us = (t_sample + (k_bias + 1) * t_clock - t_off) * 1e6
let wake_ref_us = (t_sample + (k_ref + 1) * t_clock - t_off) * 1e6
let wake_ocm_us = (t_sample + (k_ocm + 1) * t_clock - t_off) * 1e6
let wake_us = max(max(wake_bias_us, wake_ref_us), wake_ocm_us)
let idd_pd_ua = idd_pd * 1e6
let idd_pd_early_ua = idd_pd_early * 1e6
let idd_active_ua = idd_act * 1e6
let ibo_ua = ibo_fin * 1e6
let ibi_ua = ibi_fin * 1e6
let vcm_v = vcm_fin
let ocm_v = ocm_fin
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_pd_early_ua = $&idd_pd_early_ua"
echo "idd_active_ua = $&idd_active_ua"
echo "wake_us = $&wake_us"
echo "wake_bias_us = $&wake_bias_us"
echo "wake_ref_us = $&wake_ref_us"
echo "wake_ocm_us = $&wake_ocm_us"
echo "ibo_ua = $&ibo_ua"
echo "ibi_ua = $&ibi_ua"
echo "vcm_v = $&vcm_v"
echo "ocm_v = $&ocm_v"
.endc
