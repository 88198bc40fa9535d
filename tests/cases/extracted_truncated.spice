* test input written for tests/test_merge_fingers.py: a netlist cut off inside its .subckt
.subckt pair A B VH VSS
X0 A G VH B sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
