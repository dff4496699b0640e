* Two-input NOR, drive 1: series PMOS with A next to the supply, parallel NMOS
.subckt arbti_nor2_${flavour} A B VGND VNB VPB VPWR Y
${shifts}
Vnbti_mp_a mp_a_g A DC {dvth_mp_a}
Vnbti_mp_b mp_b_g B DC {dvth_mp_b}
Xmp_a p_ab mp_a_g VPWR VPB ${pmos} w=${pmos_stack_w} l=${pmos_l}
Xmp_b Y mp_b_g p_ab VPB ${pmos} w=${pmos_stack_w} l=${pmos_l}
Xmn_a Y A VGND VNB ${nmos} w=${nmos_w} l=${nmos_l}
Xmn_b Y B VGND VNB ${nmos} w=${nmos_w} l=${nmos_l}
.ends
