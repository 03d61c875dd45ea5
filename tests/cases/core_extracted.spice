* made-up extraction of a small core
.subckt other A B
C0 A B 1p
.ends
.subckt shrydo_core VIN VSS VOUT VHIGH GBN GBP GBS GTN GTP
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 top bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 bot top sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 bot GBS VIN VIN sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15
Cw0 GBN VSS 9.4e-15
Cw1 bot top 2.22e-13
Cw2 VSS top 50f
Cw3 top GTN 1e-14
Cw4 VSS bot 1.2p
Cw5 GBN bot 20f
.ends
