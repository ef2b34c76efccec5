* ------------------------------------------------------------------------
* wa_pal2nf_buf_1.cdl  PAL-2NF buffer stage schematic
* ------------------------------------------------------------------------

.SUBCKT wa_pal2nf_buf_1 A AB Z ZB Y YB PCy VDD VSS
*.PININFO A:I AB:I Z:I ZB:I Y:O YB:O PCy:I VDD:B VSS:B

* input pair from the power clock
MN1 Y A PCy VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN2 YB AB PCy VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1

* cross-coupled pair from the power clock
MP1 Y YB PCy VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP2 YB Y PCy VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1

* clamps gated by the outputs
MN3 Y YB VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN4 YB Y VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1

* feedback from the power clock, gated by the next stage
MN5 Y Z PCy VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN6 YB ZB PCy VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
.ENDS
