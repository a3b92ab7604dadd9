* OTA2 two-stage Miller OTA

* Split the common-mode loop at CMSENSE and CMGATE so that a testbench can
* break it; ota1 below ties the two together.
.subckt ota2_core INP INN OUTP OUTN VCM IBIAS EN_B VDD VSS CMSENSE CMGATE

* bias mirror
XMbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L = 2 um on every NMOS mirror for matching and output resistance

* input pair
XM1 stage1p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion for tail headroom
XM2 stage1n INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* tail
XMtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 uA, 2.5 times IBIAS

* start-up pull-downs
* Sink a little current from each first-stage output. In reset the input
* pair's common mode follows the outputs, and without this the amplifier can
* rest with both outputs at ground and the pair off.
XMstartp stage1p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 uA, a few % of the branch
XMstartn stage1n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads
XM3 stage1p cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 stage1n cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output stage
XM5 OUTP stage1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ short L for phase margin, OTA2 gain is not critical
XM6 OUTN stage1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM7 OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA, 4 times IBIAS
XM8 OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* compensation
XRzp stage1p zerop VSS sky130_fd_pr__res_high_po w=0.35 l=2
XRzn stage1n zeron VSS sky130_fd_pr__res_high_po w=0.35 l=2
XCcp zerop OUTP sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF, loop crossover 23 MHz at tt
XCcn zeron OUTN sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* common-mode sensing
XRsp OUTP CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, light load on the second stage
XRsn OUTN CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCsp OUTP CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCsn OUTN CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* common-mode feedback amplifier
XM11 cmfb CMGATE cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 cmref VCM cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 cmfb cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 cmref cmref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcmtail cmtail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* enable inverter
XMinvn enable EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp enable EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down switches
XMoffbias IBIAS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp stage1p enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffn stage1n enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcmfb cmfb enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcmref cmref enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota2_core

* closed common-mode loop
.subckt ota2 INP INN OUTP OUTN VCM IBIAS EN_B VDD VSS
Xcore INP INN OUTP OUTN VCM IBIAS EN_B VDD VSS sense sense ota2_core
.ends ota2
