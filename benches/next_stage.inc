* next stage of one baseband node: 200 ohm to VCM, 400 pF to VSS

.subckt next_stage BB VCM VSS
xr BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.2
xc1 BB VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xc2 BB VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xc3 BB VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xc4 BB VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224
.ends next_stage
