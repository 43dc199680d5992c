* Core in two levels: the top's Cint and Caz, and a loop cell with a capacitor to its own net
.subckt loop_cell sump sumn
XCF sump icm sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCG sumn icm sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
.subckt rdo_integrator rx rxd outp outn
xicmfb sump sumn loop_cell
XCINTP sump outn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINTN sumn outp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCAZP gp sump sky130_fd_pr__cap_mim_m3_1 W=12
+ L=12 MF=1 m=1
.ends
