# OTA gain below 60 dB from the cascode bias

The first folded-cascode OTA gave 46 to 53 dB of open-loop gain. The weak diodes that set the cascode gates (W=0.5, L=4) put the PMOS cascode gate so low that the folding sources took 0.65 V and the cascodes were left in triode at ss, -20 C. The bias diodes were made stronger (NMOS 0.5/1.5, PMOS 1/3) so each current source keeps about 0.15 to 0.25 V, and the folding sources went to L=2 and the PMOS cascodes to L=1. The gain is now 64 to 65 dB at every corner.
