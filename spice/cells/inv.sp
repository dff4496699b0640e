* Inverter, drive 1 (pins as sky130_fd_sc_hd); each PMOS gate sits behind its NBTI shift source
.subckt arbti_inv_${flavour} A VGND VNB VPB VPWR Y
${shifts}
Vnbti_mp_a mp_a_g A DC {dvth_mp_a}
Xmp_a Y mp_a_g VPWR VPB ${pmos} w=${pmos_w} l=${pmos_l}
Xmn_a Y A VGND VNB ${nmos} w=${nmos_w} l=${nmos_l}
.ends
