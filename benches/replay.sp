Swing run with its record for the first-integrator replay
.include cells/loop.spice
.param vin_diff = {0.6*0.70795}
.param vin_dc = 0
.param vin_hz = 10k
.include benches/loop_drive.inc

.control
* set the nearest trim codes
.include benches/trim_code.inc

save v(vip) v(vin) v(clk) v(bit) v(xdut.dp) v(xdut.dn) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
tran 1n 109u 0 4.8n

* write the input, DAC, clock, bit and first state for model/replay.py
set numdgt=12
let input = v(vip) - v(vin)
let dac = v(xdut.dp) - v(xdut.dn)
let d1 = v(xdut.out1p) - v(xdut.out1n)
wrdata replay.txt input dac v(clk) v(bit) d1

* measure over the 512 bits after blanking, as the swing bench does
let first = 100n + 44*195.3125n
let last = first + 512*195.3125n
let d2 = v(xdut.out2p) - v(xdut.out2n)
meas tran d1max max d1 from=$&first to=$&last
meas tran d1min min d1 from=$&first to=$&last
meas tran d2max max d2 from=$&first to=$&last
meas tran d2min min d2 from=$&first to=$&last

* take the larger excursion of each state
let p1 = d1max
if -d1min > p1
  let p1 = -d1min
end
let p2 = d2max
if -d2min > p2
  let p2 = -d2min
end
echo "int1_peak_v = $&p1"
echo "int2_peak_v = $&p2"
.endc
.end
