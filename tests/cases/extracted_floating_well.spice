* test input written for tests/test_merge_fingers.py: a dummy shorted to a well net that
* nothing else reaches, coupled to the output by a capacitor
.subckt float A VSS
X0 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=1 l=1
X1 well_n3_n2 well_n3_n2 well_n3_n2 well_n3_n2 sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0 ps=0 w=3 l=0.35
C0 A well_n3_n2 0.3f
.ends float
