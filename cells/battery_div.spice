* battery divider with 3-bit tap trim
.subckt battery_div VDD VSS SP SN SPR SNR X Y T2 T1 T0 T2B T1B T0B

* leg X, SNR to SP
* Every unit has its head end (r0) on the lower node, so the two halves of a leg
* hold the same parts and tap 4 sits exactly at k = 0.5.
xrx_bot1 SNRX xl1 VSS sky130_fd_pr__res_high_po w=1.41 l=106.3  ; 24.8k unit, four make the 100k leg (15 uA), 1.41 um wide for matching
xrx_bot2 xl1 xt0 VSS sky130_fd_pr__res_high_po w=1.41 l=106.3  ; 24.8k unit
xrx_step0 xt0 xt1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xrx_step1 xt1 xt2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xrx_step2 xt2 xt3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xrx_step3 xt3 xt4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xrx_step4 xt4 xt5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xrx_step5 xt5 xt6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xrx_step6 xt6 xt7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xrx_step7 xt7 xt8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xrx_top1 xt8 xu1 VSS sky130_fd_pr__res_high_po w=1.41 l=106.3  ; 24.8k unit
xrx_top2 xu1 SP VSS sky130_fd_pr__res_high_po w=1.41 l=106.3  ; 24.8k unit

* leg Y, SN to SPR
xry_bot1 SN yl1 VSS sky130_fd_pr__res_high_po w=1.41 l=106.3  ; 24.8k unit, four make the 100k leg (15 uA), 1.41 um wide for matching
xry_bot2 yl1 yt0 VSS sky130_fd_pr__res_high_po w=1.41 l=106.3  ; 24.8k unit
xry_step0 yt0 yt1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xry_step1 yt1 yt2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xry_step2 yt2 yt3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xry_step3 yt3 yt4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xry_step4 yt4 yt5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xry_step5 yt5 yt6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xry_step6 yt6 yt7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xry_step7 yt7 yt8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.33  ; 148 ohm, a step of about 4 mV in the battery
xry_top1 yt8 yu1 VSS sky130_fd_pr__res_high_po w=1.41 l=106.3  ; 24.8k unit
xry_top2 yu1 SPRY VSS sky130_fd_pr__res_high_po w=1.41 l=106.3  ; 24.8k unit

* The core senses SP and SN through its averaging resistors (2.6k per half), which put
* 1.3k in series with the core end of each leg. The same 1.3k at the replica end keeps
* the taps at the middle, so the divider current cancels out of X - Y.
xrx_avg1 SNR SNRX VSS sky130_fd_pr__res_high_po w=1.41 l=10  ; two in parallel match half of the core's 2.6k averaging pair
xrx_avg2 SNR SNRX VSS sky130_fd_pr__res_high_po w=1.41 l=10
xry_avg1 SPR SPRY VSS sky130_fd_pr__res_high_po w=1.41 l=10
xry_avg2 SPR SPRY VSS sky130_fd_pr__res_high_po w=1.41 l=10

* X select, bit 0
xn_xa0_hi xa0 T0 xt1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xa0_hi xa0 T0B xt1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xa0_lo xa0 T0B xt0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xa0_lo xa0 T0 xt0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xa1_hi xa1 T0 xt3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xa1_hi xa1 T0B xt3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xa1_lo xa1 T0B xt2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xa1_lo xa1 T0 xt2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xa2_hi xa2 T0 xt5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xa2_hi xa2 T0B xt5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xa2_lo xa2 T0B xt4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xa2_lo xa2 T0 xt4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xa3_hi xa3 T0 xt7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xa3_hi xa3 T0B xt7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xa3_lo xa3 T0B xt6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xa3_lo xa3 T0 xt6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C

* X select, bit 1
xn_xb0_hi xb0 T1 xa1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xb0_hi xb0 T1B xa1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xb0_lo xb0 T1B xa0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xb0_lo xb0 T1 xa0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xb1_hi xb1 T1 xa3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xb1_hi xb1 T1B xa3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_xb1_lo xb1 T1B xa2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_xb1_lo xb1 T1 xa2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C

* X select, bit 2
xn_x_hi X T2 xb1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_x_hi X T2B xb1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C
xn_x_lo X T2B xb0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; n side of a minimal gate, keeps the tap load small
xp_x_lo X T2 xb0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; p side, about 11k per gate at 0.86 V ss -40 C

* Y keeps the same tree, wired for code 100, so both taps carry the same switch load.
* Y select, bit 0
xn_ya0_hi ya0 VSS yt1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_ya0_hi ya0 VDD yt1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_ya0_lo ya0 VDD yt0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_ya0_lo ya0 VSS yt0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_ya1_hi ya1 VSS yt3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_ya1_hi ya1 VDD yt3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_ya1_lo ya1 VDD yt2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_ya1_lo ya1 VSS yt2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_ya2_hi ya2 VSS yt5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_ya2_hi ya2 VDD yt5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_ya2_lo ya2 VDD yt4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_ya2_lo ya2 VSS yt4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_ya3_hi ya3 VSS yt7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_ya3_hi ya3 VDD yt7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_ya3_lo ya3 VDD yt6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_ya3_lo ya3 VSS yt6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree

* Y select, bit 1
xn_yb0_hi yb0 VSS ya1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_yb0_hi yb0 VDD ya1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_yb0_lo yb0 VDD ya0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_yb0_lo yb0 VSS ya0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_yb1_hi yb1 VSS ya3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_yb1_hi yb1 VDD ya3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_yb1_lo yb1 VDD ya2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_yb1_lo yb1 VSS ya2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree

* Y select, bit 2
xn_y_hi Y VDD yb1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_y_hi Y VSS yb1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xn_y_lo Y VSS yb0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree
xp_y_lo Y VDD yb0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the X tree

* wire load estimates
Cw_X X VSS 30f
Cw_Y Y VSS 30f

.ends battery_div
