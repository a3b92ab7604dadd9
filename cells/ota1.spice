* OTA1 two-stage Miller OTA

* Split the common-mode loop at CMSENSE and CMGATE so that a testbench can
* break it; ota1 below ties the two together.
.subckt ota1_core INP INN OUTP OUTN VCM IBIAS EN_B VDD VSS CMSENSE CMGATE

* bias mirror
XMbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L = 2 um on every NMOS mirror for matching and output resistance

* input pair
XM1 stage1p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ weak inversion keeps the tail out of triode at ss_cold
XM2 stage1n INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=1.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* tail
XMtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 50 uA, 5 times IBIAS

* start-up pull-downs
* Sink a little current from each first-stage output. In reset the input
* pair's common mode follows the outputs, and without this the amplifier can
* rest with both outputs at ground and the pair off.
XMstartp stage1p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 uA, a few % of the branch
XMstartn stage1n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads
XM3 stage1p cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 stage1n cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage
XM5 OUTP stage1p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ lvt lifts stage1 so the pair keeps its drain headroom at ss_cold
XM6 OUTN stage1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1.6 ad=34.8 as=34.8 pd=240.58 ps=240.58
XM7 OUTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 80 uA, 8 times IBIAS
XM8 OUTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* compensation
XRzp stage1p zerop VSS sky130_fd_pr__res_high_po w=0.35 l=2.5 $ 3.4 kOhm drawn, the zero makes up the phase that the drawn network's output and bank wiring takes
XRzn stage1n zeron VSS sky130_fd_pr__res_high_po w=0.35 l=2.5
XCcp zerop OUTP sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, loop crossover 34 MHz at tt
XCcn zeron OUTN sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* common-mode sensing
XRsp OUTP CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, light load on the second stage
XRsn OUTN CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCsp OUTP CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCsn OUTN CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* common-mode feedback amplifier
XM11 cmfb CMGATE cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 cmref VCM cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13 cmfb cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 cmref cmref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmtail cmtail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA, M13 then mirrors 2.5 times into M3

* enable inverter
XMinvn enable EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp enable EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down switches
XMoffbias IBIAS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp stage1p enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffn stage1n enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcmfb cmfb enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffcmref cmref enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota1_core

* closed common-mode loop
.subckt ota1 INP INN OUTP OUTN VCM IBIAS EN_B VDD VSS
Xcore INP INN OUTP OUTN VCM IBIAS EN_B VDD VSS sense sense ota1_core
.ends ota1
