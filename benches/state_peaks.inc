* Integrator state peaks
* Include inside .control after the swing stimulus's transient. It prints the
* larger excursion of each differential state over the 512 bits after edge 44.

* measure over the 512 bits after blanking, one whole input period
let first = 100n + 44*195.3125n
let last = first + 512*195.3125n
let d1 = v(xdut.out1p) - v(xdut.out1n)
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
