* made-up cells with the kit's pin order

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB fake_nfet w=650000u l=150000u
X1 Y A VPWR VPB fake_pfet w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
X0 Q D VGND VNB fake_nfet w=650000u l=150000u
X1 Q CLK RESET_B VPB fake_pfet w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO fake_res w=480000u l=45000u
XR1 HI VPWR fake_res w=480000u l=45000u
.ends
