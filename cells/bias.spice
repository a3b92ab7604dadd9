* Bias currents and common-mode reference
.subckt bias IREF EN_B IB1 IB2 VCM VDD VSS

* reference mirror
XMref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsink pgate IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpdiode pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* current outputs
XMout1 IB1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout2 IB2 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* common-mode divider
XMvcmsw divtop EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron near 400 Ohm, small W for leakage at ff_hot
XRtop divtop VCM VSS sky130_fd_pr__res_high_po w=0.35 l=69.0 $ 70 kOhm less the switch, 13 uA at 1.8 V
XRbottom VCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=69.4
XCvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* enable inverter
XMinvn enable EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp enable EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down switches
XMoffref IREF EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp pgate enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
