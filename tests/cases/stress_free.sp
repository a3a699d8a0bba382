stress measure case: kit MOSFETs on free nodes
* ==============================================================================
* stress_free.sp  -  two NMOS and one PMOS, every terminal its own node
* ==============================================================================
xa da ga sa ba sky130_fd_pr__nfet_01v8 l=0.15 w=1
xb db gb sb bb sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
xp dp gp sp bp sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1
.end
