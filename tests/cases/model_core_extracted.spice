* rdo_integrator, extracted: each Cint as four squares, wiring beside them
.subckt rdo_integrator rx rxd outp outn
X1 sump outn sky130_fd_pr__cap_mim_m3_1 l=4.25 w=4.25
X2 sump outn sky130_fd_pr__cap_mim_m3_1 l=4.25 w=4.25
X3 sump outn sky130_fd_pr__cap_mim_m3_1 l=4.25 w=4.25
X4 sump outn sky130_fd_pr__cap_mim_m3_1 l=4.25 w=4.25
X5 sumn outp sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
X6 sump xicmfb_icm sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 sumn xicmfb_icm sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 gp sump sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw1 outn sump 11f
Cw2 outp sump 3e-15
Cw3 sumn outp 9f
Cw4 sump vss 2.5e-14
Cw5 sumn sump 30f
Cw6 rx vss 4f
.ends rdo_integrator
