.subckt ldo_core vin vss vout vg vb isns ib_clamp enable
X0 vout vg vin vout sky130_fd_pr__nfet_g5v0d10v5 ad=1.305 pd=9.58 as=1.305 ps=9.58 w=4.5 l=1 M=998 mult=998
X1 vin vg vout vout sky130_fd_pr__nfet_g5v0d10v5 ad=1.305 pd=9.58 as=1.305 ps=9.58 w=4.5
+ l=1
X2 vout vout vout vout sky130_fd_pr__nfet_g5v0d10v5 ad=1.305 pd=9.58 as=0 ps=0 w=4.5 l=1 M=134 mult=134
X3 vin vg sense vout sky130_fd_pr__nfet_g5v0d10v5 ad=1.305 pd=9.58 as=1.305 ps=9.58 w=4.5 l=1
X4 tail sense p2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2 M=2 mult=2
.ends
