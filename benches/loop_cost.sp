Loop cost over 64 clock periods
.include cells/loop.spice
.param vin_diff = {0.6*0.70795}
.param vin_dc = 0
.param vin_hz = 10k
.param vin_phase = 0
.include benches/loop_drive.inc

.control
* hold the typical corner's trim codes
alterparam t1_code = 6
alterparam t2_code = 5
reset

* run 64 periods after the reset release
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
tran 1n 14.94375u 0 4.8n

* print both states at the end, to compare the netlists
let d1 = v(xdut.out1p) - v(xdut.out1n)
let d2 = v(xdut.out2p) - v(xdut.out2n)
let end_index = length(d1) - 1
let state1_mv = 1000*d1[end_index]
let state2_mv = 1000*d2[end_index]
echo "state1_mv = $&state1_mv"
echo "state2_mv = $&state2_mv"
.endc
.end
