* Measurements of the loop bench: phase margins of the differential, output CMFB and input
* common-mode loops in the reset, integrating and hold configurations, and the worst of each group
.control
set num_threads=1
save all

* Reset configuration
alterparam rst_on=1
alterparam int_on=0
reset
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
alter @vinjn[acphase]=180
ac dec 40 1k 3g
let loop_rdm = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
let phase_rdm = cph(loop_rdm)
meas ac fc_rdm when vdb(loop_rdm)=0 fall=1
meas ac ph_rdm find phase_rdm when vdb(loop_rdm)=0 fall=1
let pm_rdm = 180 + ph_rdm * 180 / pi
set pm_rdm = "$&pm_rdm"

alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @vinjc[acmag]=1
ac dec 40 1k 3g
let loop_rcm = -v(cmfb) / v(gcm)
let phase_rcm = cph(loop_rcm)
meas ac fc_rcm when vdb(loop_rcm)=0 fall=1
meas ac ph_rcm find phase_rcm when vdb(loop_rcm)=0 fall=1
let pm_rcm = 180 + ph_rcm * 180 / pi
set pm_rcm = "$&pm_rcm"

* Integrating configuration
alterparam rst_on=0
alterparam int_on=1
reset
alter @vinjc[acmag]=0
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
alter @vinjn[acphase]=180
ac dec 40 1k 3g
let loop_idm = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
let phase_idm = cph(loop_idm)
meas ac fc_idm when vdb(loop_idm)=0 fall=1
meas ac ph_idm find phase_idm when vdb(loop_idm)=0 fall=1
let pm_idm = 180 + ph_idm * 180 / pi
set pm_idm = "$&pm_idm"

alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @vinjc[acmag]=1
ac dec 40 1k 3g
let loop_icm = -v(cmfb) / v(gcm)
let phase_icm = cph(loop_icm)
meas ac fc_icm when vdb(loop_icm)=0 fall=1
meas ac ph_icm find phase_icm when vdb(loop_icm)=0 fall=1
let pm_icm = 180 + ph_icm * 180 / pi
set pm_icm = "$&pm_icm"

* Input common-mode loop of the cell, from its reference.
* The loop amplifies (summing-node mean - vcm), so the mean follows vcm as H = T / (1 + T) and T = H / (1 - H).
alter @vinjc[acmag]=0
alter @vvcmac[acmag]=1
ac dec 40 1k 3g
let follow_int = (v(xint.sump) + v(xint.sumn)) / 2 / v(vcm)
let loop_iin = follow_int / (1 - follow_int)
let phase_iin = cph(loop_iin)
meas ac fc_iin when vdb(loop_iin)=0 fall=1
meas ac ph_iin find phase_iin when vdb(loop_iin)=0 fall=1
let pm_iin = 180 + ph_iin * 180 / pi
set pm_iin = "$&pm_iin"

* Hold configuration (p1): the lines leave the summing nodes
alterparam rst_on=0
alterparam int_on=0
reset
alter @vvcmac[acmag]=1
ac dec 40 1k 3g
let follow_hold = (v(xint.sump) + v(xint.sumn)) / 2 / v(vcm)
let loop_ihd = follow_hold / (1 - follow_hold)
let phase_ihd = cph(loop_ihd)
meas ac fc_ihd when vdb(loop_ihd)=0 fall=1
meas ac ph_ihd find phase_ihd when vdb(loop_ihd)=0 fall=1
let pm_ihd = 180 + ph_ihd * 180 / pi
set pm_ihd = "$&pm_ihd"

echo "reset_dm_pm_deg = $pm_rdm"
echo "integrating_dm_pm_deg = $pm_idm"
echo "reset_cmfb_pm_deg = $pm_rcm"
echo "integrating_cmfb_pm_deg = $pm_icm"
echo "integrating_icmfb_pm_deg = $pm_iin"
echo "hold_icmfb_pm_deg = $pm_ihd"

* Worst of each group
let dm_pm = $pm_rdm
let other = $pm_idm
if other < dm_pm
  let dm_pm = other
end
let cm_pm = $pm_rcm
foreach margin $pm_icm $pm_iin $pm_ihd
  let other = $margin
  if other < cm_pm
    let cm_pm = other
  end
end
echo "dm_pm_deg = $&dm_pm"
echo "cm_pm_deg = $&cm_pm"
.endc
