* lna: 433 MHz capacitor cross-coupled common-gate LNA, nfet_01v8_lvt input pair
* Written by clenza netlist from design/lna/sizing.toml; do not edit.

.subckt lna inp inn outp outn en ibias_ota vdd vss

* enable inverter and header, the only devices on the ungated rail
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH vcore enb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=32
+ ad=24.65 as=23.2 pd=179.9 ps=169.3

* constant-gm bias generator with start-up
XMBN nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4
+ ad=2.61 as=1.74 pd=19.74 ps=13.16
XMBK_0 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4
+ ad=2.61 as=1.74 pd=19.74 ps=13.16
XMBK_1 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4
+ ad=2.61 as=1.74 pd=19.74 ps=13.16
XMBK_2 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4
+ ad=2.61 as=1.74 pd=19.74 ps=13.16
XMBK_3 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4
+ ad=2.61 as=1.74 pd=19.74 ps=13.16
XMBK_4 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4
+ ad=2.61 as=1.74 pd=19.74 ps=13.16
XMBK_5 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4
+ ad=2.61 as=1.74 pd=19.74 ps=13.16
XRBIAS rs vss vss sky130_fd_pr__res_high_po_0p69 l=40
XMBP_0 pb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2
+ ad=1.16 as=0.58 pd=9.16 ps=4.58
XMBP_1 pb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2
+ ad=1.16 as=0.58 pd=9.16 ps=4.58
XMBM_0 nb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2
+ ad=1.16 as=0.58 pd=9.16 ps=4.58
XMBM_1 nb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2
+ ad=1.16 as=0.58 pd=9.16 ps=4.58
XMSU st vss vcore vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD st nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
+ ad=1.74 as=0.87 pd=13.16 ps=6.58
XMSI pb st nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail reference, gate bias and the OTA bias sink
XMPT_0 ntr pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.74 as=1.16 pd=13.74 ps=9.16
XMPT_1 ntr pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+ ad=1.74 as=1.16 pd=13.74 ps=9.16
XMTR ntr ntr rtr vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XRTR rtr vss vss sky130_fd_pr__res_high_po_0p35 l=11.4
XCDT ntr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMPV_0 vb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
+ ad=1.16 as=0.58 pd=9.16 ps=4.58
XMPV_1 vb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
+ ad=1.16 as=0.58 pd=9.16 ps=4.58
XMVB vb vb vbs vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.35 nf=2
+ ad=1.392 as=0.696 pd=10.76 ps=5.38
XRVB vbs vss vss sky130_fd_pr__res_high_po_0p35 l=41
XMOTA_0 ibias_ota nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOTA_1 ibias_ota nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* inp half
XM1P_0 d1p_0 gp inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=1.16 pd=4.21 ps=8.58
XM2P_0 outp vcore d1p_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1P_1 d1p_1 gp inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=0.58 pd=4.21 ps=4.29
XM2P_1 outp vcore d1p_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1P_2 d1p_2 gp inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=0.58 pd=4.21 ps=4.29
XM2P_2 outp vcore d1p_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1P_3 d1p_3 gp inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=1.16 pd=4.21 ps=8.58
XM2P_3 outp vcore d1p_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1P_4 d1p_4 gp inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=1.16 pd=4.21 ps=8.58
XM2P_4 outp vcore d1p_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1P_5 d1p_5 gp inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=0.58 pd=4.21 ps=4.29
XM2P_5 outp vcore d1p_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1P_6 d1p_6 gp inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=0.58 pd=4.21 ps=4.29
XM2P_6 outp vcore d1p_6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1P_7 d1p_7 gp inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=1.16 pd=4.21 ps=8.58
XM2P_7 outp vcore d1p_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XMTP_0 inp ntr tp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XMTP_1 inp ntr tp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XMTP_2 inp ntr tp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XMTP_3 inp ntr tp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XRDP tp vss vss sky130_fd_pr__res_high_po_1p41 l=4.59
XRLP vcore outp vss sky130_fd_pr__res_high_po_0p69 l=11.6
XRBP gp vb vss sky130_fd_pr__res_high_po_0p35 l=24.73
XCCP gp inn sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* inn half
XM1N_0 d1n_0 gn inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=1.16 pd=4.21 ps=8.58
XM2N_0 outn vcore d1n_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1N_1 d1n_1 gn inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=0.58 pd=4.21 ps=4.29
XM2N_1 outn vcore d1n_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1N_2 d1n_2 gn inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=0.58 pd=4.21 ps=4.29
XM2N_2 outn vcore d1n_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1N_3 d1n_3 gn inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=1.16 pd=4.21 ps=8.58
XM2N_3 outn vcore d1n_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1N_4 d1n_4 gn inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=1.16 pd=4.21 ps=8.58
XM2N_4 outn vcore d1n_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1N_5 d1n_5 gn inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=0.58 pd=4.21 ps=4.29
XM2N_5 outn vcore d1n_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1N_6 d1n_6 gn inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=0.58 pd=4.21 ps=4.29
XM2N_6 outn vcore d1n_6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XM1N_7 d1n_7 gn inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.42 as=1.16 pd=4.21 ps=8.58
XM2N_7 outn vcore d1n_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1
+ ad=0.58 as=0.42 pd=4.29 ps=4.21
XMTN_0 inn ntr tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XMTN_1 inn ntr tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XMTN_2 inn ntr tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XMTN_3 inn ntr tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XRDN tn vss vss sky130_fd_pr__res_high_po_1p41 l=4.59
XRLN vcore outn vss sky130_fd_pr__res_high_po_0p69 l=11.6
XRBN gn vb vss sky130_fd_pr__res_high_po_0p35 l=24.73
XCCN gn inp sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends lna
