* Ennead-Loop comparator
.subckt comp QP QN CLK CK_EN BIT BIT_B VDD VSS

* Give every logic PMOS L = 0.25 um. At L = 0.15 um a pfet_01v8 leaks about
* 50 nA per um at ff_hot, which alone would use a quarter of the power-down budget.

* clock gate
XGN1 ckc_b CLK gate_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the minimum
XGN2 gate_mid CK_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XGN1
XGP1 ckc_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives only the CKC inverter
XGP2 ckc_b CK_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XGP1
XGN3 ckc ckc_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling CKC only starts the precharge
XGP3 ckc ckc_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rising CKC loads the tail, four precharge gates and the td line, 0.3 ns at ss_cold

* input pair and tail
XT tail ckc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as one input device, so the pair sets the current
XIP xp QP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for the 0.81 V input common mode at ss_cold, small for kickback into 74 kOhm
XIN xn QN tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XIP

* cross-coupled pairs
XLNP latchp latchn xp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, with the PMOS pair cuts tau at ss_cold from 200 to 70 ps
XLNN latchn latchp xn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XLNP
XLPP latchp latchn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest low-threshold PMOS, no drain-source voltage while idle
XLPN latchn latchp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XLPP

* precharge
XRP latchp ckc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ resets in under 1 ns of the 97 ns low phase, on while idle so it cannot leak
XRN latchn ckc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XRP
XRXP xp ckc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the previous decision from the internal node
XRXN xn ckc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XRXP

* output buffers
* Buffer both latch outputs twice before the SR latch. A NAND input loads its
* node by an amount that depends on the stored state, which would give the
* latch a hysteresis far above 10 uV.
XBN1 setp latchp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch node
XBP1 setp latchp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the first edge after a decision
XBN2 setn latchn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XBN1
XBP2 setn latchn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XBP1
XBN3 setp_b setp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one NAND input
XBP3 setp_b setp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XBP1
XBN4 setn_b setn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XBN3
XBP4 setn_b setn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XBP3

* NAND SR latch
XSN1 decision setp_b srp VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, twice the minimum
XSN2 srp decision_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XSN1
XSP1 decision setp_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the master gate and one NAND input
XSP2 decision decision_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XSP1
XSN3 decision_b setn_b srn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XSN1
XSN4 srn decision VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XSN2
XSP3 decision_b setn_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XSP1
XSP4 decision_b decision VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XSP2

* td delay line
* Set td by a poly resistor and a MIM capacitor rather than by gate delays.
* The RC product moves far less over the corners than an inverter chain does.
* Size the ramp for fast devices with high poly and MIM, where td is longest.
XDN1 ramp_drive ckc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance small beside the delay resistor
XDP1 ramp_drive ckc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges the ramp well within the low phase
XDR ramp_drive ramp VSS sky130_fd_pr__res_high_po w=0.35 l=32 $ about 33 kOhm at tt, sets td with XDC
XDC ramp VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF
XDN2 ckd_slow ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds CKD low while the ramp is high

* Sense the falling ramp with a low-threshold PMOS. A standard one turns on
* late and weakly at ss_cold and stretched td there to 9.5 ns. The header on
* ckc_b stops the leakage of the low-threshold device while CKC is low.
XDH2 ramp_head ckc_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XDP2, small series drop
XDP2 ckd_slow ramp ramp_head VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest low-threshold PMOS
XDN3 ckd_b ckd_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ckd_b must fall before CKD rises
XDP3 ckd_b ckd_slow VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives four transmission-gate PMOS and XDN4
XDN4 ckd ckd_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ falling CKD is not timed
XDP4 ckd ckd_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rising CKD starts the write, drives four transmission-gate NMOS

* master latch, transparent while CKD is low
XMT1N master ckd_b decision VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, D settles 5 ns before CKD
XMT1P master ckd decision VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN1 master_b master VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives slave_n through XST2 against its keeper
XMP1 master_b master VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMN1, rising edge set the BIT delay at ss_cold
XMN2 master_fb master_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMP2 master_fb master_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum keeper
XMT2N master ckd master_fb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMT2P master ckd_b master_fb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN3 master_copy master_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMN1 for the other slave side
XMP3 master_copy master_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMP1

* slave latch, written on both sides while CKD is high
* Write both slave nodes at once so that BIT and BIT_B switch together, as
* the DAC's break-before-make timing assumes.
XST1N slave_p ckd master_copy VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the L = 1 um keeper quickly
XST1P slave_p ckd_b master_copy VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the rising side, twice XST1N
XST2N slave_n ckd master_b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XST1N
XST2P slave_n ckd_b master_b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XST1P
XSKN1 slave_p slave_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keepers lose to the write gates
XSKP1 slave_p slave_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSKN1
XSKN2 slave_n slave_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSKN1
XSKP2 slave_n slave_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSKP1

* output drivers
XON1 BIT slave_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC gate load about 10 fF, edges under 100 ps
XOP1 BIT slave_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times XON1 for equal edges at L = 0.25 um
XON2 BIT_B slave_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XON1
XOP2 BIT_B slave_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XOP1
.ends comp
