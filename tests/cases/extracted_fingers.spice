* test input written for tests/test_merge_fingers.py: a two-finger PMOS drawn mirrored,
* a shorted dummy, a device with three terminals on one net, and two coupling capacitors
.subckt pair A B VH VSS
X0 A G VH B sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X1 VH G A B sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.725 ps=5.29 w=5 l=0.35
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=560.77441 pd=1.58 as=1.5k ps=4.23952k w=0.5 l=2
X3 VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0 ps=0 w=4 l=0.5
X4 A G VH B sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 A H VH B sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
C0 A VSS 1.5f
C1 G H 0.25f
.ends pair
