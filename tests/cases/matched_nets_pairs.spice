* matched nets with known totals, for tests/test_layout_records.py
.subckt core OUTA OUTB SPA SPB SNA SNB GNA0 GNB0 GNA1 GNB1 GNA2 GNB2 GPA0 GPB0 GPA1 GPB1 GPA2 GPB2 X Y VSS
C1 OUTA VSS 10f
C2 OUTA OUTB 5f
C3 OUTB VSS 20f
C4 SPA VSS 1.5p
C5 SPB VSS 1500f
C6 SNA SPA 100f
C7 SNB VSS 188f
C8 GNA0 VSS 50f
C9 GNB0 VSS 51f
C10 GNA1 VSS 49f
C11 GNB1 VSS 50f
C12 GNA2 GNB2 10f
C13 GPA0 VSS 20f
C14 GPB0 VSS 20f
C15 GPA1 VSS 20f
C16 GPB1 VSS 20f
C17 GPA2 VSS 20f
C18 GPB2 VSS 20f
C19 X VSS 2e-14
C20 Y VSS 21f
C21 X SPA 10f
C22 X SNB 12f
C23 Y SNA 5f
C24 SNA VSS 95f
X1 X SPA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 X SPB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X3 Y SNA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X4 Y SNB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends core
