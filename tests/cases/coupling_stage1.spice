* Stage 1 cut down to its digit-dependent nets, in the form Magic extracts it
.subckt stage1 VIP VIN VOP VON FBP FBN VREFP VREFN VCM VCMX VBN VBNC VBP VBPC PS PSB PSE PSEB SS PA PAB FORCE FDH FDL DH DL VDD VSS
X0 xp VIP ap VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 xn VIN an VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 xfap_t xfap_b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X3 xfap_g xfap_z xfap_t xfap_t sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 VDD xctl_md mmb VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 xch_n xch_p xch_xa xch_xb sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 xch_ya xch_yb xcl_xa xcl_xb sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 xcl_ya xcl_yb xcl_n xcl_p sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 xfan_g xfan_z xfan_t xfan_b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 xfbp_g xfbp_z xfbp_t xfbp_b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 xfbn_g xfbn_z xfbn_t xfbn_b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X11 xva_g xva_z xva_t xva_b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X12 dln chp chn clp sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X13 cln xctl_zd xctl_zdn fa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X14 fab zz zzb pp sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X15 ppb mm xctl_fcl xctl_zcl sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X16 xctl_pcl xctl_mcl VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 DH xp 2.0e-17
Cw1 xn DH 5.0e-18
Cw2 chp xp 4.0e-18
Cw3 xp chp 3.0e-18
Cw4 xcl_p xn 1.0e-17
Cw5 xfbp_g xp 2.0e-18
Cw6 fa xp 6.0e-18
Cw7 fa xn 6.0e-18
Cw8 xp xn 9.0e-16
Cw9 xp VSS 3.66e-14
Cw10 xn VSS 4.18e-14
Cw11 DH DL 1.1192e-13
Cw12 DL VSS 4.86e-14
.ends stage1
