Comparator and DAC edge into a held virtual ground
.include cells/comp.spice
.include cells/dac.spice
.include cells/int1.spice

* clock period, first rising edge and comparator input
.param period = 195.3125n
.param edge0 = 100n
.param input_diff = 30m

* supply and common mode
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* DAC references through their source impedance
Vrefp vrefp_src 0 {vdd/2 + 0.3}
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 {vdd/2 - 0.3}
Rrefn vrefn_src vrefn 100

* clock, rising edges at edge0 + k period as in the loop benches
Vclk clk_src 0 PULSE(0 {vdd} {edge0 - 0.25n} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_src clk 100
Rcken vdd cken 100
Venb enb 0 0

* The input changes sign at each falling clock edge, so that the DAC
* switches at every rising edge. Each side comes through 74 kOhm, the
* feedforward resistors in parallel.
* comparator input
Vqp qp_src mid PULSE({input_diff/2} {-input_diff/2} {edge0 + period/2} 0.5n 0.5n {period - 0.5n} {2*period})
Vqn qn_src mid PULSE({-input_diff/2} {input_diff/2} {edge0 + period/2} 0.5n 0.5n {period - 0.5n} {2*period})
Rqp qp_src qp 74k
Rqn qn_src qn 74k
Cqp qp 0 10f
Cqn qn 0 10f

* comparator, retiming flop and DAC
xcomp qp qn clk cken bit bit_b vdd 0 comp
xdac bit bit_b enb vrefp vrefn dp dn vdd 0 dac
Cwire_bit bit 0 10f
Cwire_bitb bit_b 0 10f
Cwire_dp dp 0 15f
Cwire_dn dn 0 15f

* Load the DAC with the first integrator's own network, every other port
* held at mid-rail, so that Rdac and its wiring end in a virtual ground.
* Rdac into a held virtual ground
Rrst rst 0 1k
xrc mid mid dp dn mid mid mid mid 0 0 0 0 rst vdd 0 int1_rc

.control
save v(clk) v(dp) v(dn)

* run ten clock periods
echo "model_dac: transient over ten clock periods"
tran 0.02n 2.05u 0 0.5n

* write the clock and the DAC for the model bench
set numdgt=12
let dac = v(dp) - v(dn)
wrdata dac.txt v(clk) dac
.endc
.end
