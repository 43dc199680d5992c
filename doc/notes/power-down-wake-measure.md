# Wake-up measurement on the clock's ripple

## Symptom

The first version of `benches/powerdown_measure.inc` took the last time each signal left its band,
on the continuous waveform, as `benches/startup_measure.inc` does for the bias. A scratch run at
tt (schematic leaves, extracted core) gave a wake-up of 19.7 us, set by the core's output common mode, although the common mode sampled at the
same point of each clock was back within 0.6 mV of its final value 4 us after pd fell.

## Cause

The CMFB's switches kick the outputs at every clock edge by more than the 2 mV band, so the last
exit from the band was always the last clock edge of the run.

## Fix

Every signal is now sampled once a clock, 10 ns before the rising edge, where the comparators
would decide. A second slip showed at ff. The bias currents were back within 1% before the first
sample after pd fell, and the check that every group left its band after pd fell rejected the run.
The check now asks only that each group be out of band at the last sample before pd falls.
