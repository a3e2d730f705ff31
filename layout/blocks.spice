* Stage 1 layout blocks at the sizes stage 1 uses, for checking each block alone

.subckt s1_tg2 A Y1 Y2 EN ENB VDD VSS
x1 A Y1 Y2 EN ENB VDD VSS tg2 wn=8 wp=8
.ends s1_tg2

.subckt s1_bsw A Y EN ENB VDD VSS
x1 A Y EN ENB VDD VSS bsw wn=3 wp=3 cw=6
.ends s1_bsw

.subckt s1_bsw2s A Y1 Y2 EN ENB VDD VSS
x1 A Y1 Y2 EN ENB VDD VSS bsw2 wn=5 wp=5 cw=8
.ends s1_bsw2s

.subckt s1_bsw2v A Y1 Y2 EN ENB VDD VSS
x1 A Y1 Y2 EN ENB VDD VSS bsw2 wn=3 wp=3 cw=6
.ends s1_bsw2v

.subckt s1_swctl DH DL DLN PA FA FAB ZZ ZZB PP PPB MM MMB VDD VSS
x1 DH DL DLN PA FA FAB ZZ ZZB PP PPB MM MMB VDD VSS swctl
.ends s1_swctl

.subckt s1_mux fq fqb hq lq lqb chp clp cln DH DL dln VDD VSS
xmh1 DH fq hq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmh2 DH fqb hq VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmh3 DH fqb chp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmh4 DH fq chp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xml1 DL fq lq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xml2 DL fqb lq VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xml3 DL fqb clp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xml4 DL fq clp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmn1 dln fq lqb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmn2 dln fqb lqb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmn3 dln fqb cln VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmn4 dln fq cln VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends s1_mux

.subckt s1_pse xp xn PSE VCMX VSS
xmxp xp PSE VCMX VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
xmxn xn PSE VCMX VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
.ends s1_pse

.subckt s1_ref bp bn PPB MMB MM PP VREFP VREFN VSS
xrpp bp PPB VREFP VREFP sky130_fd_pr__pfet_01v8 w=24 l=0.15
xrpn bn MMB VREFP VREFP sky130_fd_pr__pfet_01v8 w=24 l=0.15
xrnp bp MM VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
xrnn bn PP VREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends s1_ref

.subckt s1_ota_fc VIP VIN VOP VON CMC VBN VBNC VBP VBPC VDDT VDD VSS
x1 VIP VIN VOP VON CMC VBN VBNC VBP VBPC VDDT VDD VSS ota_fc k=4
.ends s1_ota_fc

.subckt s1_ota_cmfb FBP FBN CMC VCM VBP CK1 CK1B CK2 CK2B VDD VSS
x1 FBP FBN CMC VCM VBP CK1 CK1B CK2 CK2B VDD VSS ota_cmfb cc=3.01 cs=6.92 wv=4 wo=8
.ends s1_ota_cmfb

.subckt s1_caps xp xn ap bp an bn VSS
xcap1 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcap2 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcap3 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcap4 xp ap sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp1 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp2 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp3 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbp4 xp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan1 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan2 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan3 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcan4 xn an sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn1 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn2 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn3 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcbn4 xn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
.ends s1_caps
