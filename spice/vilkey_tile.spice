* vilkey_tile: 4 x 4 body-driven cells
.subckt vilkey_tile VBP VGN0 VGN1 VGN2 VGN3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3
+ COL0 COL1 COL2 COL3 VDD VSS

* row 0
xc0_0 VBP VGN0 EN0 ENB0 COL0 VDD VSS vilkey_cell
xc0_1 VBP VGN0 EN0 ENB0 COL1 VDD VSS vilkey_cell
xc0_2 VBP VGN0 EN0 ENB0 COL2 VDD VSS vilkey_cell
xc0_3 VBP VGN0 EN0 ENB0 COL3 VDD VSS vilkey_cell

* row 1
xc1_0 VBP VGN1 EN1 ENB1 COL0 VDD VSS vilkey_cell
xc1_1 VBP VGN1 EN1 ENB1 COL1 VDD VSS vilkey_cell
xc1_2 VBP VGN1 EN1 ENB1 COL2 VDD VSS vilkey_cell
xc1_3 VBP VGN1 EN1 ENB1 COL3 VDD VSS vilkey_cell

* row 2
xc2_0 VBP VGN2 EN2 ENB2 COL0 VDD VSS vilkey_cell
xc2_1 VBP VGN2 EN2 ENB2 COL1 VDD VSS vilkey_cell
xc2_2 VBP VGN2 EN2 ENB2 COL2 VDD VSS vilkey_cell
xc2_3 VBP VGN2 EN2 ENB2 COL3 VDD VSS vilkey_cell

* row 3
xc3_0 VBP VGN3 EN3 ENB3 COL0 VDD VSS vilkey_cell
xc3_1 VBP VGN3 EN3 ENB3 COL1 VDD VSS vilkey_cell
xc3_2 VBP VGN3 EN3 ENB3 COL2 VDD VSS vilkey_cell
xc3_3 VBP VGN3 EN3 ENB3 COL3 VDD VSS vilkey_cell
.ends vilkey_tile
