* Made-up kit subcircuits for the drive of a _0 cell; widths are ours, not the kit's

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=500000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.5e+06u l=150000u
.ends

* No _1 of this one, so inv_1 is the reference; a port and a device run on over a + line
.subckt sky130_fd_sc_hd__nokit_0 A B VGND VNB VPB VPWR
+ Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR B
+ Y VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
* The gate of X2 is on Y, which puts no width on the output
X2 VPWR Y a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=5e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nokitpair_0 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=300000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=500000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nokitpair_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=400000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=400000u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=400000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=400000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nokitwidth_0 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nokitgarbled_0 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=4x2u l=150000u
.ends

.subckt sky130_fd_sc_hd__nokitzero_0 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0u l=150000u
.ends

.subckt sky130_fd_sc_hd__nokitopen_0 A VGND VNB VPB VPWR Y
X0 VGND A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__nokitcut_0 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u

.subckt sky130_fd_sc_hd__nokitafter_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
