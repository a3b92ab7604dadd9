* Ennead-Loop 1-bit DAC switches
.subckt dac BIT BIT_B EN_B VREFP VREFN DP DN VDD VSS

* Gate drive with enable
* ONN selects DP to VREFN and DN to VREFP, ONP the other way round. The NOR
* outputs fall faster than they rise, so the switch that opens leads the one
* that closes, by 0.1 ns at ff_hot to 0.45 ns at ss_cold.
* Give the PMOS L = 0.25 um. At L = 0.15 um the NOR stacks leak about 150 nA
* at ff_hot while EN_B is high.
XNN1 ONN BIT_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN2 ONN EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP1 NORN BIT_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP2 ONN EN_B NORN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN1 ONP BIT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN2 ONP EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP1 NORP BIT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP2 ONP EN_B NORP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Complementary gates
XIN1 ONN_B ONN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP1 ONN_B ONN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2 ONP_B ONP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP2 ONP_B ONP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switches to VREFN on DP and VREFP on DN
* Low-threshold devices keep Ron under 1 kOhm at mid-rail with vdd = 1.62 V.
XSN1 DP ONN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSP1 DP ONN_B VREFN VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSN2 DN ONN VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSP2 DN ONN_B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Switches to VREFP on DP and VREFN on DN
XSN3 DP ONP VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSP3 DP ONP_B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSN4 DN ONP VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSP4 DN ONP_B VREFN VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends dac
