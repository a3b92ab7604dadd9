* Feedforward sum
.subckt ffsum OUT1P OUT1N OUT2P OUT2N QP QN VSS

* first state, crossed
* Rf1 = 210.92 kOhm, from model/drs.py; the crossing makes k1 positive
XRF1P OUT1N QP VSS sky130_fd_pr__res_high_po w=0.35 l=211.02
XRF1N OUT1P QN VSS sky130_fd_pr__res_high_po w=0.35 l=211.02

* second state, straight
* Rf2 = 65.00 kOhm, from model/drs.py
XRF2P OUT2P QP VSS sky130_fd_pr__res_high_po w=0.35 l=64.36
XRF2N OUT2N QN VSS sky130_fd_pr__res_high_po w=0.35 l=64.36

* resistor sidewall
* Add the sidewall capacitance of each resistor by hand, half of its edge at
* each end. The kit's res_high_po model carries only the area part, and Magic
* extracts nothing from resistor bodies, so no netlist holds it otherwise. At
* w = 0.35 um it is three times the area part and most of the sum node's
* capacitance. The edge takes the kit's 2.08 um heads, as its own poly
* parasitic model does, at Magic's typical 55.27 aF/um, scaled with the
* poly capacitance corner.
.param sidewall_per_um = {55.27e-18*sw_fox_poly_cap}
.param rf1_edge = {211.02 + 2*2.08 + 0.35}
.param rf2_edge = {64.36 + 2*2.08 + 0.35}
Cside_rf1p_q QP VSS {sidewall_per_um*rf1_edge}
Cside_rf1n_q QN VSS {sidewall_per_um*rf1_edge}
Cside_rf2p_q QP VSS {sidewall_per_um*rf2_edge}
Cside_rf2n_q QN VSS {sidewall_per_um*rf2_edge}
Cside_rf1p_out OUT1N VSS {sidewall_per_um*rf1_edge}
Cside_rf1n_out OUT1P VSS {sidewall_per_um*rf1_edge}
Cside_rf2p_out OUT2P VSS {sidewall_per_um*rf2_edge}
Cside_rf2n_out OUT2N VSS {sidewall_per_um*rf2_edge}

* wire load estimate
Cwire_qp QP VSS 8f
Cwire_qn QN VSS 8f
.ends ffsum
