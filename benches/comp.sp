Comparator resolution, retiming and DAC switches
.include cells/comp.spice
.include cells/dac.spice

* supplies
* The comparators share one supply so that their average current can be read
* apart from the DACs.
Vcomp vdd_comp 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vcm cm 0 {vdd/2}

* references and DAC load common mode
Vrefp vrefp_src 0 {vdd/2+0.3}
Rrefp vrefp_src vrefp 10
Crefp vrefp 0 10p
Vrefn vrefn_src 0 {vdd/2-0.3}
Rrefn vrefn_src vrefn 10
Crefn vrefn 0 10p
Rload_cm cm load_cm 100
Cload_cm load_cm 0 10p

* clock and enables
* CLK crosses mid-rail at 20 ns plus whole periods, and the inputs change sign
* at each falling edge, so every sample meets the opposite sign to the last.
Vclk clk_src 0 pulse(0 {vdd} 19.75n 0.5n 0.5n 97.15625n 195.3125n)
Rclk clk_src clk 100
Rcken vdd_comp cken 100
Renb enb 0 100

* differential input amplitudes
.param a1=10u a2=30u a3=100u a4=300u a5=1m a6=3m a7=10m a8=30m a9=100m a10=300m

* input sources, 74 kOhm each as the feedforward resistors in parallel
Vp1 qp1_src cm pulse({a1/2} {-a1/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn1 qn1_src cm pulse({-a1/2} {a1/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vp2 qp2_src cm pulse({a2/2} {-a2/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn2 qn2_src cm pulse({-a2/2} {a2/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vp3 qp3_src cm pulse({a3/2} {-a3/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn3 qn3_src cm pulse({-a3/2} {a3/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vp4 qp4_src cm pulse({a4/2} {-a4/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn4 qn4_src cm pulse({-a4/2} {a4/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vp5 qp5_src cm pulse({a5/2} {-a5/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn5 qn5_src cm pulse({-a5/2} {a5/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vp6 qp6_src cm pulse({a6/2} {-a6/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn6 qn6_src cm pulse({-a6/2} {a6/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vp7 qp7_src cm pulse({a7/2} {-a7/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn7 qn7_src cm pulse({-a7/2} {a7/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vp8 qp8_src cm pulse({a8/2} {-a8/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn8 qn8_src cm pulse({-a8/2} {a8/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vp9 qp9_src cm pulse({a9/2} {-a9/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn9 qn9_src cm pulse({-a9/2} {a9/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vp10 qp10_src cm pulse({a10/2} {-a10/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)
Vn10 qn10_src cm pulse({-a10/2} {a10/2} 117.40625n 0.5n 0.5n 194.8125n 390.625n)

Rp1 qp1_src qp1 74k
Rn1 qn1_src qn1 74k
Rp2 qp2_src qp2 74k
Rn2 qn2_src qn2 74k
Rp3 qp3_src qp3 74k
Rn3 qn3_src qn3 74k
Rp4 qp4_src qp4 74k
Rn4 qn4_src qn4 74k
Rp5 qp5_src qp5 74k
Rn5 qn5_src qn5 74k
Rp6 qp6_src qp6 74k
Rn6 qn6_src qn6 74k
Rp7 qp7_src qp7 74k
Rn7 qn7_src qn7 74k
Rp8 qp8_src qp8 74k
Rn8 qn8_src qn8 74k
Rp9 qp9_src qp9 74k
Rn9 qn9_src qn9 74k
Rp10 qp10_src qp10 74k
Rn10 qn10_src qn10 74k

Cp1 qp1 0 10f
Cn1 qn1 0 10f
Cp2 qp2 0 10f
Cn2 qn2 0 10f
Cp3 qp3 0 10f
Cn3 qn3 0 10f
Cp4 qp4 0 10f
Cn4 qn4 0 10f
Cp5 qp5 0 10f
Cn5 qn5 0 10f
Cp6 qp6 0 10f
Cn6 qn6 0 10f
Cp7 qp7 0 10f
Cn7 qn7 0 10f
Cp8 qp8 0 10f
Cn8 qn8 0 10f
Cp9 qp9 0 10f
Cn9 qn9 0 10f
Cp10 qp10 0 10f
Cn10 qn10 0 10f

* comparators
x1 qp1 qn1 clk cken bit1 bitb1 vdd_comp 0 comp
x2 qp2 qn2 clk cken bit2 bitb2 vdd_comp 0 comp
x3 qp3 qn3 clk cken bit3 bitb3 vdd_comp 0 comp
x4 qp4 qn4 clk cken bit4 bitb4 vdd_comp 0 comp
x5 qp5 qn5 clk cken bit5 bitb5 vdd_comp 0 comp
x6 qp6 qn6 clk cken bit6 bitb6 vdd_comp 0 comp
x7 qp7 qn7 clk cken bit7 bitb7 vdd_comp 0 comp
x8 qp8 qn8 clk cken bit8 bitb8 vdd_comp 0 comp
x9 qp9 qn9 clk cken bit9 bitb9 vdd_comp 0 comp
x10 qp10 qn10 clk cken bit10 bitb10 vdd_comp 0 comp

* DAC loads
xd1 bit1 bitb1 enb vrefp vrefn dp1 dn1 vdd_dac 0 dac
xd2 bit2 bitb2 enb vrefp vrefn dp2 dn2 vdd_dac 0 dac
xd3 bit3 bitb3 enb vrefp vrefn dp3 dn3 vdd_dac 0 dac
xd4 bit4 bitb4 enb vrefp vrefn dp4 dn4 vdd_dac 0 dac
xd5 bit5 bitb5 enb vrefp vrefn dp5 dn5 vdd_dac 0 dac
xd6 bit6 bitb6 enb vrefp vrefn dp6 dn6 vdd_dac 0 dac
xd7 bit7 bitb7 enb vrefp vrefn dp7 dn7 vdd_dac 0 dac
xd8 bit8 bitb8 enb vrefp vrefn dp8 dn8 vdd_dac 0 dac
xd9 bit9 bitb9 enb vrefp vrefn dp9 dn9 vdd_dac 0 dac
xd10 bit10 bitb10 enb vrefp vrefn dp10 dn10 vdd_dac 0 dac

Rdp1 dp1 load_cm 100k
Rdn1 dn1 load_cm 100k
Rdp2 dp2 load_cm 100k
Rdn2 dn2 load_cm 100k
Rdp3 dp3 load_cm 100k
Rdn3 dn3 load_cm 100k
Rdp4 dp4 load_cm 100k
Rdn4 dn4 load_cm 100k
Rdp5 dp5 load_cm 100k
Rdn5 dn5 load_cm 100k
Rdp6 dp6 load_cm 100k
Rdn6 dn6 load_cm 100k
Rdp7 dp7 load_cm 100k
Rdn7 dn7 load_cm 100k
Rdp8 dp8 load_cm 100k
Rdn8 dn8 load_cm 100k
Rdp9 dp9 load_cm 100k
Rdn9 dn9 load_cm 100k
Rdp10 dp10 load_cm 100k
Rdn10 dn10 load_cm 100k

* DAC switch resistance fixture
* One DAC holds BIT high and one holds it low, so the four switches are
* closed between them. Both references follow vref_test, which the DC sweep
* moves over the common mode plus and minus 0.3 V.
Vsweep vref_test cm 0
Rron_high vdd_dac ron_high 100
Rron_low ron_low 0 100
Rron_enb ron_enb 0 100
xron1 ron_high ron_low ron_enb vref_test vref_test rdp1 rdn1 vdd_dac 0 dac
xron2 ron_low ron_high ron_enb vref_test vref_test rdp2 rdn2 vdd_dac 0 dac
Irdp1 0 rdp1 10u
Irdn1 rdn1 0 10u
Irdp2 0 rdp2 10u
Irdn2 rdn2 0 10u

.control
save clk vdd_comp vcomp#branch x1.ckd x1.master_copy
save x1.decision x2.decision x3.decision x4.decision x5.decision
save x6.decision x7.decision x8.decision x9.decision x10.decision
save bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10
save vref_test rdp1 rdn1 rdp2 rdn2

* run the clocked transient
* The timestep control already resolves regeneration and the flop edges, so
* a maximum step of 0.5 ns only thins the quiet stretches. Against 0.05 ns it
* moved td by at most 3.1 ps at any corner and cut the run to a fifth.
echo "comp: transient over five clock periods"
tran 0.02n 1000n 0 0.5n
let vhalf = v(vdd_comp)[0]/2

* find the second clock edge (input negative) and the third (positive)
meas tran raw_clk2 when v(clk)=$&vhalf rise=2
meas tran raw_clk3 when v(clk)=$&vhalf rise=3

* measure latch and BIT delays of every input amplitude
echo "comp: latch and BIT delays"
let bit_fall_max = 0
let bit_fall_min = 1
let bit_rise_max = 0
let bit_rise_min = 1
foreach k 1 2 3 4 5 6 7 8 9 10
  meas tran raw_dec_fall_$k when v(x{$k}.decision)=$&vhalf fall=1 td=210n
  meas tran raw_dec_rise_$k when v(x{$k}.decision)=$&vhalf rise=1 td=405n
  meas tran raw_bit_fall_$k when v(bit$k)=$&vhalf fall=1 td=210n
  meas tran raw_bit_rise_$k when v(bit$k)=$&vhalf rise=1 td=405n
  let lat_neg_$k = raw_dec_fall_$k - raw_clk2
  let lat_pos_$k = raw_dec_rise_$k - raw_clk3
  if lat_neg_$k > 20n | lat_pos_$k > 20n
    echo "comp: instance $k decided late or wrongly"
  end
  let bit_fall = raw_bit_fall_$k - raw_clk2
  let bit_rise = raw_bit_rise_$k - raw_clk3
  let bit_fall_max = (bit_fall_max + bit_fall + abs(bit_fall_max - bit_fall))/2
  let bit_fall_min = (bit_fall_min + bit_fall - abs(bit_fall_min - bit_fall))/2
  let bit_rise_max = (bit_rise_max + bit_rise + abs(bit_rise_max - bit_rise))/2
  let bit_rise_min = (bit_rise_min + bit_rise - abs(bit_rise_min - bit_rise))/2
end

* measure td and the flop setup at 10 uV
meas tran raw_ckd_neg when v(x1.ckd)=$&vhalf rise=1 td=210n
meas tran raw_ckd_pos when v(x1.ckd)=$&vhalf rise=1 td=405n
meas tran raw_copy_neg when v(x1.master_copy)=$&vhalf fall=1 td=210n
meas tran raw_copy_pos when v(x1.master_copy)=$&vhalf rise=1 td=405n
let td_neg = raw_ckd_neg - raw_clk2
let td_pos = raw_ckd_pos - raw_clk3
let setup_neg = raw_copy_neg - raw_dec_fall_1
let setup_pos = raw_copy_pos - raw_dec_rise_1

* average the comparator current over four whole periods
meas tran raw_icomp avg i(vcomp) from=200n to=981.25n

* fit tau over the inputs from 10 uV to 1 mV
let xs = vector(5)
let ys = vector(5)
let xs[0] = ln(1/10u)
let xs[1] = ln(1/30u)
let xs[2] = ln(1/100u)
let xs[3] = ln(1/300u)
let xs[4] = ln(1/1m)
let ys[0] = (lat_neg_1 + lat_pos_1)/2
let ys[1] = (lat_neg_2 + lat_pos_2)/2
let ys[2] = (lat_neg_3 + lat_pos_3)/2
let ys[3] = (lat_neg_4 + lat_pos_4)/2
let ys[4] = (lat_neg_5 + lat_pos_5)/2
let xc = xs - mean(xs)
let yc = ys - mean(ys)
let tau = mean(xc*yc)/mean(xc*xc)

* collect the transient figures
let tlat10 = (lat_neg_1 + lat_pos_1 + abs(lat_neg_1 - lat_pos_1))/2
let td = (td_neg + td_pos + abs(td_neg - td_pos))/2
let margin_neg = td_neg - lat_neg_1 - setup_neg
let margin_pos = td_pos - lat_pos_1 - setup_pos
let margin = (margin_neg + margin_pos - abs(margin_neg - margin_pos))/2
let bit_delay = (bit_fall_max + bit_rise_max + abs(bit_fall_max - bit_rise_max))/2
let spread_fall = bit_fall_max - bit_fall_min
let spread_rise = bit_rise_max - bit_rise_min
let spread = (spread_fall + spread_rise + abs(spread_fall - spread_rise))/2
let iavg = -raw_icomp/10

* print the transient figures
let tau_ps = tau*1e12
let t_latch_10uv_ns = tlat10*1e9
let td_ns = td*1e9
let bit_delay_ns = bit_delay*1e9
let bit_spread_ps = spread*1e12
let resolve_margin_ns = margin*1e9
let iavg_ua = iavg*1e6
echo "tau_ps = $&tau_ps"
echo "t_latch_10uv_ns = $&t_latch_10uv_ns"
echo "td_ns = $&td_ns"
echo "bit_delay_ns = $&bit_delay_ns"
echo "bit_spread_ps = $&bit_spread_ps"
echo "resolve_margin_ns = $&resolve_margin_ns"
echo "iavg_ua = $&iavg_ua"

* sweep the DAC references for the switch resistance
echo "comp: DC sweep of the DAC switches"
dc Vsweep -0.3 0.3 0.01
let ron_dp_low = vecmax((v(rdp1) - v(vref_test))/10u)
let ron_dn_high = vecmax((v(vref_test) - v(rdn1))/10u)
let ron_dp_high = vecmax((v(rdp2) - v(vref_test))/10u)
let ron_dn_low = vecmax((v(vref_test) - v(rdn2))/10u)
let ron_1 = (ron_dp_low + ron_dn_high + abs(ron_dp_low - ron_dn_high))/2
let ron_2 = (ron_dp_high + ron_dn_low + abs(ron_dp_high - ron_dn_low))/2
let ron = (ron_1 + ron_2 + abs(ron_1 - ron_2))/2

* print the switch resistance
echo "dac_ron_ohm = $&ron"
.endc
.end
