* arbti_nand2_01v8 at ff_n40C_1v95, fresh, as arbti.cells writes it; a case of the kit settings test
* Two-input NAND, drive 1: parallel PMOS, series NMOS with A next to the output
.subckt arbti_nand2_01v8 A B VGND VNB VPB VPWR Y
* mp_a (gate A): fresh, no shift
.param dvth_mp_a = 0
* mp_b (gate B): fresh, no shift
.param dvth_mp_b = 0
Vnbti_mp_a mp_a_g A DC {dvth_mp_a}
Vnbti_mp_b mp_b_g B DC {dvth_mp_b}
Xmp_a Y mp_a_g VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xmp_b Y mp_b_g VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xmn_a Y A n_ab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn_b n_ab B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
