* lna: 433 MHz capacitor cross-coupled common-gate LNA, nfet_01v8_lvt input pair
* Written by clenza netlist from design/lna/sizing.toml; do not edit.

.subckt lna inp inn outp outn en ibias_ota vdd vss

* enable inverter and header, the only devices on the ungated rail
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1
XMH vcore enb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16

* constant-gm bias generator with start-up
XMBN nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
XMBK_0 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
XMBK_1 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
XMBK_2 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
XMBK_3 pb nb rs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
XRBIAS rs vss vss sky130_fd_pr__res_high_po_0p69 l=32
XMBP pb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XMBM nb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XMSU st vss vcore vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1
XMSD st nb vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
XMSI pb st nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1

* tail reference, gate bias and the OTA bias sink
XMPT_0 ntr pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XMPT_1 ntr pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XMTR ntr ntr rtr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
XRTR rtr vss vss sky130_fd_pr__res_high_po_0p35 l=7.6
XCDT ntr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMPV_0 vb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XMPV_1 vb pb vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
XMVB vb vb vbs vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.35 nf=2
XRVB vbs vss vss sky130_fd_pr__res_high_po_0p35 l=39.5
XMOTA ibias_ota nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=1 nf=1

* inp half
XM1P_0 d1p gp inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
XM1P_1 d1p gp inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
XM1P_2 d1p gp inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
XM1P_3 d1p gp inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
XM2P_0 outp vcore d1p vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2
XM2P_1 outp vcore d1p vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2
XMTP_0 inp ntr tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
XMTP_1 inp ntr tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
XMTP_2 inp ntr tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
XMTP_3 inp ntr tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
XRDP tp vss vss sky130_fd_pr__res_high_po_1p41 l=3.06
XRLP vcore outp vss sky130_fd_pr__res_high_po_0p69 l=12.5
XRBP gp vb vss sky130_fd_pr__res_high_po_0p35 l=24.73
XCCP gp inn sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* inn half
XM1N_0 d1n gn inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
XM1N_1 d1n gn inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
XM1N_2 d1n gn inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
XM1N_3 d1n gn inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2
XM2N_0 outn vcore d1n vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2
XM2N_1 outn vcore d1n vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 nf=2
XMTN_0 inn ntr tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
XMTN_1 inn ntr tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
XMTN_2 inn ntr tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
XMTN_3 inn ntr tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2
XRDN tn vss vss sky130_fd_pr__res_high_po_1p41 l=3.06
XRLN vcore outn vss sky130_fd_pr__res_high_po_0p69 l=12.5
XRBN gn vb vss sky130_fd_pr__res_high_po_0p35 l=24.73
XCCN gn inp sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends lna
