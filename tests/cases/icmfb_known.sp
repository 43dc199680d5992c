* Known answer for the icmfb measurement: sources stand in for the channel's summing nodes and VCM.
* The summing nodes' mean sits 5 mV above VCM until 4.7 us, then vmean above it; sump and sumn
* differ by vdiff, which the measurement must ignore. The run ends at tstop.

.param vcm_v=0.81 vmean=1.5m vdiff=20m tstop=4.8u

.subckt stand_in_core vcm
vsp sump 0 pwl(0 {vcm_v + 5m + vdiff / 2} 4.7u {vcm_v + 5m + vdiff / 2} 4.701u {vcm_v + vmean + vdiff / 2})
vsn sumn 0 pwl(0 {vcm_v + 5m - vdiff / 2} 4.7u {vcm_v + 5m - vdiff / 2} 4.701u {vcm_v + vmean - vdiff / 2})
.ends

.subckt stand_in_analog
xint vcm stand_in_core
vvcm vcm 0 {vcm_v}
.ends

xana stand_in_analog
.tran 1n {tstop} 0 5n

.include ../../benches/icmfb_measure.inc
.end
