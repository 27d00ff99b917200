* sense_amp, extracted by Magic
.subckt sense_amp bl blb sae sa_q_n sa_qb_n vdd vss
X0 vss vss tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 bl_drain bl tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 tail blb blb_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.29 pd=2.29 as=0.29 ps=2.29
X3 blb_drain vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X4 vss vss tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 pd=4.58 as=0.29 ps=2.29
X5 blb_drain blb tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X6 tail bl bl_drain vss sky130_fd_pr__nfet_01v8 ad=0.29 w=2 pd=2.29 l=0.5 as=0.29 ps=2.29
X7 bl_drain vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X8 tail sae vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X9 vss vss sa_q_n vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.2175 ps=1.79 w=1.5 l=0.3
X10 sa_q_n sa_qb_n bl_drain vss sky130_fd_pr__nfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=0.3
X11 blb_drain sa_q_n sa_qb_n vss sky130_fd_pr__nfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=0.3
X12 sa_qb_n vss vss vss sky130_fd_pr__nfet_01v8 ad=0.2175 pd=1.79 as=0.435 ps=3.58 w=1.5 l=0.3
X13 vss vss sa_qb_n vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.2175 ps=1.79 w=1.5 l=0.3
X14 sa_qb_n sa_q_n blb_drain vss sky130_fd_pr__nfet_01v8 ad=0.2175 pd=1.79 as=0.2175 ps=1.79 w=1.5 l=0.3
X15 bl_drain sa_qb_n sa_q_n vss sky130_fd_pr__nfet_01v8 l=0.3 ad=0.2175 pd=1.79 w=1.5 as=0.2175 ps=1.79
X16 sa_q_n vss vss vss sky130_fd_pr__nfet_01v8 ad=0.2175 pd=1.79 as=0.435 ps=3.58 w=1.5 l=0.3
X17 sa_q_n sa_qb_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X18 vdd sa_q_n sa_qb_n vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X19 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X20 sa_q_n sae vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X21 vdd sae sa_qb_n vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X22 bl_drain sae vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X23 vdd sae blb_drain vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 bl_drain vss 0.83f
C1 blb_drain vss 0.84f
C2 tail vss 1.12f
.ends
