* ------------------------------------------------------------------------
* wa_pal2nb_buf.cdl  PAL-2NB buffer stage schematic
* ------------------------------------------------------------------------

.SUBCKT wa_pal2nb_buf A AB Y YB PCy VDD VSS
*.PININFO A:I AB:I Y:O YB:O PCy:I VDD:B VSS:B

* input pair from the power clock
MN1 Y A PCy VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN2 YB AB PCy VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1

* cross-coupled pair from the power clock
MP1 Y YB PCy VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP2 YB Y PCy VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1

* clamps gated by the inputs
MN3 Y AB VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN4 YB A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
