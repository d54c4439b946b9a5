* devices_schematic.spice  --  two mirror halves and a resistor, schematic
.subckt pair vdda vss a b out
XMa a a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ mult=2 m=2
XMb out a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2.995 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XMc b b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMd b b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMe net1 b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMf out b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1
XR1 a out vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1
.ends
