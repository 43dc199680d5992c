# Bias mirror headroom with long-channel pfet_01v8

The first bias core used pfet_01v8 devices of L = 2 um in its PMOS mirror, and vbp settled at 0.53 V at the typical corner. In this kit a long-channel pfet_01v8 needs a VSG of about 1.3 V at 5 uA, so the K-times device was left with well under 0.5 V and would drop into triode at 1.62 V and -20 C. The mirror now uses pfet_01v8_lvt of L = 4 um, whose VSG is 0.7 to 0.8 V. vbp now sits at 1.1 V at tt and 0.79 V at ss, with the cascoded NMOS side still saturated.
