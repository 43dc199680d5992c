* One read right after the wake-up count, against the same read with pd never asserted
* A 2 fF pair (delta_ff) on base_ff. The reference run keeps pd low and the same reset, so the two
* differ in the power-down alone.

.include $ROOT/spice/rdo_channel.spice
.param base_ff=0 delta_ff=2
.param cp=121f cd=121f ctx=0.5p
.param c_a={(base_ff + max(delta_ff, 0)) * 1f}
.param c_b={(base_ff + max(-delta_ff, 0)) * 1f}

* pd for 12 us from 10 ns after a falling clock edge. Reset is released on the falling edge
* wake_clocks clocks after pd falls, the comparators fire on the rising edge after the eighth
* integration, and the output is taken 50 ns before that edge.
.param wake_clocks=12 nint_value=8 pd_level=0
.param t_on=3.26u t_off=15.26u
.param t_release={t_off + wake_clocks * 0.5u - 6n}
.csparam t_sample={t_release + nint_value * 0.5u + 0.195u}
.csparam t_stop={t_release + nint_value * 0.5u + 0.5u}
vpv pdelta 0 {delta_ff}
vpw pwake 0 {wake_clocks}

.include $ROOT/benches/powerdown_stimulus.inc

.include $ROOT/benches/powerdown_read_measure.inc
.end
