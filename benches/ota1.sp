probe
x1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l=109
v1 a 0 1
xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
vd d 0 0.9
vg g 0 0.5
.control
op
let r = 1/abs(i(v1))
echo "rtest = $&r"
show all
.endc
.end
