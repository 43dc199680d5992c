# Start-up pull-up current and model range

The start-up node was first pulled up by a pfet_01v8 of W = 0.42 um and L = 20 um with its gate on vss. At the ss corner that geometry stops ngspice in the BSIM parameter check (negative Pclm), and the shorter versions (L = 8 to 15 um) still drew 1 to 2 uA for good. The pull-up's gate is now driven from vcas, which is at 0 V before start-up and about 0.95 V once the core runs. The pull-up is then fully on at power-up and nearly off afterwards, drawing under 0.1 uA at ff and a few nA at tt.
