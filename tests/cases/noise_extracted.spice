.subckt spicla_ota vdd vss x1 x2 z a1 sa2
X1 x1 z vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=2 as=0.25 ps=2 w=0.5 l=2
X2 net_1 net_2 vss sky130_fd_pr__res_high_po_0p35 l=18.6
X3 x1 net_1 vss sky130_fd_pr__res_high_po_0p35 l=18.6
X4 net_2 z vss sky130_fd_pr__res_high_po_0p35 l=18.6
X5 x2 z vss sky130_fd_pr__res_high_po_0p35 l=18.6
X6 sa2 net_3 vss sky130_fd_pr__res_high_po_0p35 l=26
X7 net_3 a1 vss sky130_fd_pr__res_high_po_0p35 l=26
X8 vss vss vss sky130_fd_pr__res_high_po_0p35 l=18.6
Cw1 net_1 vss 4.4958e-16
Cw2 net_2 net_3 1.9e-16
.ends
.subckt spicla_bias vdd vss iref vbn
XRF iref vbn vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100k with CF: filters the reference pin's noise
XMN1 iref iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the OTA's IB2 sinks
.ends
