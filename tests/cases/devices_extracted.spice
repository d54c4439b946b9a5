* devices_extracted.spice  --  the cell as extracted, XMb swapped and snapped, XMf in two fingers
.subckt other a b
X0 a b a a sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
.ends other

.subckt pair vdda vss a b out
X0 a out vss sky130_fd_pr__res_high_po_0p35 l=10
X1 a a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1
X2 vdda a out vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58
+ w=3 l=1
X4 a a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1
X5 b b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 b b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X6 net_12_5 b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 out b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
X8 vss b out vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
.ends pair
