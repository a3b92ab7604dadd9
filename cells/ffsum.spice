* Feedforward sum
.subckt ffsum OUT1P OUT1N OUT2P OUT2N QP QN VSS

* first state, crossed
* Rf1 = 324.50 kOhm, from model/drs.py; the crossing makes k1 positive
XRF1P OUT1N QP VSS sky130_fd_pr__res_high_po w=0.35 l=325.16
XRF1N OUT1P QN VSS sky130_fd_pr__res_high_po w=0.35 l=325.16

* second state, straight
* Rf2 = 100.00 kOhm, from model/drs.py
XRF2P OUT2P QP VSS sky130_fd_pr__res_high_po w=0.35 l=99.53
XRF2N OUT2N QN VSS sky130_fd_pr__res_high_po w=0.35 l=99.53

* wire load estimate
Cwire_qp QP VSS 8f
Cwire_qn QN VSS 8f
.ends ffsum
