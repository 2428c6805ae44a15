* pin orders of two kit cells, as the kit's standard-cell SPICE gives them, for tests/test_logic_spice.py
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
