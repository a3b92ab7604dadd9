* Ennead-Loop macro
.include loop.spice

.subckt ennead VIP VIN VREFP VREFN IREF CLK EN
+ T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 DOUT READY VDD VSS

* analog loop
xloop VIP VIN VREFP VREFN IREF CLK CK_EN RST EN_B
+ T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 BIT VDD VSS loop

* wake-up sequencer
xseq CLK EN BIT RST EN_B CK_EN READY DOUT VDD VSS seq

* wire load estimates
Cwire_rst RST VSS 20f
Cwire_enb EN_B VSS 20f
Cwire_cken CK_EN VSS 10f
.ends ennead
