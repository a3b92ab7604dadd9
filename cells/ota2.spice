* OTA2 two-stage Miller OTA
.subckt ota2 INP INN OUTP OUTN VCM IBIAS EN_B VDD VSS

* bias mirror
XMbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
XM1 stage1p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L = 1 um for flicker
XM2 stage1n INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail
XMtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W set by 150 mV of tail headroom at ss_cold

* loads
XM3 stage1p cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 stage1n cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
XM5 OUTP stage1p VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.4 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM6 OUTN stage1n VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.4 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM7 OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM8 OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation
XRzp stage1p zerop VSS sky130_fd_pr__res_high_po w=0.35 l=1
XRzn stage1n zeron VSS sky130_fd_pr__res_high_po w=0.35 l=1
XCcp zerop OUTP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCcn zeron OUTN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* common-mode sensing
XRsp OUTP sense VSS sky130_fd_pr__res_high_po w=0.35 l=400
XRsn OUTN sense VSS sky130_fd_pr__res_high_po w=0.35 l=400
XCsp OUTP sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCsn OUTN sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* common-mode feedback amplifier
XM11 cmfb sense cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 cmref VCM cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 cmfb cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 cmref cmref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmtail cmtail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* enable inverter
XMinvn enable EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp enable EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down switches
XMoffbias IBIAS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp stage1p enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffn stage1n enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcmfb cmfb enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcmref cmref enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota2
