* Input common-mode loop: the summing nodes' mean less VCM at the end of the second integrating phi2,
* with no finger signal. With mismatch samples, its spread is the ICMFB's offset that holds the
* lines off VCM; on the 58 fF baseline each mV of it adds about 0.07 fF of offset to a read.

.include $ROOT/spice/rdo_channel.spice
.param cp=121f cd=121f ctx=0.5p base_ff=0
* Both pixels at the baseline (1 aF where it is zero, so no capacitor is empty)
.param c_a={max(base_ff * 1f, 1a)}
.param c_b={max(base_ff * 1f, 1a)}

.include $ROOT/benches/analog_read.inc

.tran 1n 4.8u 0 5n

.include $ROOT/benches/icmfb_measure.inc
.end
