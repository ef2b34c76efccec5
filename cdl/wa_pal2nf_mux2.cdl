* ------------------------------------------------------------------------
* wa_pal2nf_mux2.cdl  PAL-2NF 2:1 multiplexer schematic
* ------------------------------------------------------------------------

.SUBCKT wa_pal2nf_mux2 IN1 IN1B IN2 IN2B S SB Y YB PCy PCz VDD VSS
*.PININFO IN1:I IN1B:I IN2:I IN2B:I S:I SB:I Y:O YB:O PCy:I PCz:I VDD:B VSS:B

* F network from the power clock, Y = IN1 S + IN2 SB
MNF1 a IN1 PCy VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNF2 Y S a VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNF3 b IN2 PCy VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNF4 Y SB b VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* FB network from the power clock, YB = (IN1B + SB)(IN2B + S)
MNB1 c IN1B PCy VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB2 c SB PCy VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB3 YB IN2B c VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB4 YB S c VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* cross-coupled pair from the power clock
MP1 Y YB PCy VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP2 YB Y PCy VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1

* clamps gated by the outputs
MN3 Y YB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN4 YB Y VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* feedback NMOS from the power clock, gated by the feedback stage
MN5 Y Z PCy VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 YB ZB PCy VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* feedback stage, a PAL-2NB buffer of Y and YB on PCz
MNZ1 Z Y PCz VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNZ2 ZB YB PCz VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPZ1 Z ZB PCz VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPZ2 ZB Z PCz VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNZ3 Z YB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNZ4 ZB Y VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
