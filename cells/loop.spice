* Ennead-Loop analog loop
.include int1.spice
.include int2.spice

.subckt loop VIP VIN VREFP VREFN IREF CLK CK_EN RST EN_B
+ T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 BIT VDD VSS

* bias and common mode
xbias IREF EN_B IB1 IB2 VCM VDD VSS bias

* first integrator, input and DAC summed
xint1 VIP VIN DP DN OUT1P OUT1N T1_0 T1_1 T1_2 T1_3 RST IB1 VCM EN_B VDD VSS int1

* second integrator
xint2 OUT1P OUT1N OUT2P OUT2N T2_0 T2_1 T2_2 T2_3 RST IB2 VCM EN_B VDD VSS int2

* feedforward sum
xffsum OUT1P OUT1N OUT2P OUT2N QP QN VSS ffsum

* quantizer and DAC
xcomp QP QN CLK CK_EN BIT BIT_B VDD VSS comp
xdac BIT BIT_B EN_B VREFP VREFN DP DN VDD VSS dac

* wire load estimates
Cwire_out1p OUT1P VSS 25f
Cwire_out1n OUT1N VSS 25f
Cwire_out2p OUT2P VSS 15f
Cwire_out2n OUT2N VSS 15f
Cwire_dp DP VSS 15f
Cwire_dn DN VSS 15f
Cwire_bit BIT VSS 10f
Cwire_bitb BIT_B VSS 10f
Cwire_vcm VCM VSS 30f
.ends loop
