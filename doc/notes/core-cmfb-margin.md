# Output CMFB loop at 12 deg of phase margin

With every bottom sink on the CMFB node, the common-mode loop crossed at 140 MHz, above the differential loop, and had 12 to 17 deg of margin. Each sink was split into a fixed part on vbref (two fingers) and a CMFB part (one finger) at the same current density, so vbref still predicts the CMFB node's level. The CM loop now crosses at 30 to 50 MHz with 66 to 73 deg in both configurations.
