* Two-input NAND, drive 1: parallel PMOS, series NMOS with A next to the output
.subckt arbti_nand2_${flavour} A B VGND VNB VPB VPWR Y
${shifts}
Vnbti_mp_a mp_a_g A DC {dvth_mp_a}
Vnbti_mp_b mp_b_g B DC {dvth_mp_b}
Xmp_a Y mp_a_g VPWR VPB ${pmos} w=${pmos_w} l=${pmos_l}
Xmp_b Y mp_b_g VPWR VPB ${pmos} w=${pmos_w} l=${pmos_l}
Xmn_a Y A n_ab VNB ${nmos} w=${nmos_stack_w} l=${nmos_l}
Xmn_b n_ab B VGND VNB ${nmos} w=${nmos_stack_w} l=${nmos_l}
.ends
