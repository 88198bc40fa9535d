* test input written for tests/test_merge_fingers.py: a width that is not a number
.subckt bad A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=1x5 l=1
.ends bad
