# Input common-mode loop offset over mismatch

The `icmfb` bench takes the summing nodes' mean less VCM at the end of an integrating phi2, with no finger signal. Without mismatch it is -0.03 mV at tt. Over 10 mismatch samples at tt its sigma is 4.3 mV, and over 30 at ss 4.14 mV (schematic, `signoff sim signoff/readout.toml icmfb`), against the 2 mV budget of the offset plan: on the 58 fF baseline each mV moves a read by about 0.07 fF.

Cause: both halves of the loop's first stage contribute about equally. Scratch runs with one half at four times the area each took sigma to 3.1 mV (PMOS lvt sense and reference devices, 4/2 to 8/4) and 3.5 mV (NMOS mirror, 2/4 to 4/8); the two together gave 2.1 mV.

Not fixed yet: with both changes the loop's hold configuration fell to 39.4 deg of phase margin at ff (limit 45), since the 8/4 sense gates add about 200 fF to each summing node and the longer mirror lowers the first stage's pole, and the parasitic change rose from 5.05 to 5.7% at tt. A fix needs the loop recompensated with the larger devices, or an offset-storing ICMFB that auto-zeroes in the reset clock, when it is parked. The row `icmfb_offset` stays in `signoff/pending` until then.

Fixed by auto-zeroing the loop in the reset clock (see `core-icmfb-reset-loop.md`): its sense pair now sees the summing nodes through two coupling capacitors, and in reset the sense node is switched to the loop's output while the summing nodes sit on VCM. Over 30 mismatch samples at ss the offset is now 0.061 mV sigma (`signoff sim signoff/readout.toml icmfb --corner ss --samples 30`, schematic).
