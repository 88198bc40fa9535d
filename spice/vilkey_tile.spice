* vilkey_tile: 4 x 4 body-driven cells
.subckt vilkey_tile VBN
+ LEG0_0 LEG0_1 LEG0_2 LEG0_3 LEG1_0 LEG1_1 LEG1_2 LEG1_3
+ LEG2_0 LEG2_1 LEG2_2 LEG2_3 LEG3_0 LEG3_1 LEG3_2 LEG3_3
+ EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 EQ0 EQ1 EQ2 EQ3
+ COL0 COL1 COL2 COL3 VDD VSS

* row 0
xc0_0 VBN LEG0_0 EN0 ENB0 EQ0 COL0 VDD VSS vilkey_cell
xc0_1 VBN LEG0_1 EN0 ENB0 EQ0 COL1 VDD VSS vilkey_cell
xc0_2 VBN LEG0_2 EN0 ENB0 EQ0 COL2 VDD VSS vilkey_cell
xc0_3 VBN LEG0_3 EN0 ENB0 EQ0 COL3 VDD VSS vilkey_cell

* row 1
xc1_0 VBN LEG1_0 EN1 ENB1 EQ1 COL0 VDD VSS vilkey_cell
xc1_1 VBN LEG1_1 EN1 ENB1 EQ1 COL1 VDD VSS vilkey_cell
xc1_2 VBN LEG1_2 EN1 ENB1 EQ1 COL2 VDD VSS vilkey_cell
xc1_3 VBN LEG1_3 EN1 ENB1 EQ1 COL3 VDD VSS vilkey_cell

* row 2
xc2_0 VBN LEG2_0 EN2 ENB2 EQ2 COL0 VDD VSS vilkey_cell
xc2_1 VBN LEG2_1 EN2 ENB2 EQ2 COL1 VDD VSS vilkey_cell
xc2_2 VBN LEG2_2 EN2 ENB2 EQ2 COL2 VDD VSS vilkey_cell
xc2_3 VBN LEG2_3 EN2 ENB2 EQ2 COL3 VDD VSS vilkey_cell

* row 3
xc3_0 VBN LEG3_0 EN3 ENB3 EQ3 COL0 VDD VSS vilkey_cell
xc3_1 VBN LEG3_1 EN3 ENB3 EQ3 COL1 VDD VSS vilkey_cell
xc3_2 VBN LEG3_2 EN3 ENB3 EQ3 COL2 VDD VSS vilkey_cell
xc3_3 VBN LEG3_3 EN3 ENB3 EQ3 COL3 VDD VSS vilkey_cell
.ends vilkey_tile
