// SPEF of invx1_m2_10 with a second receiver pin, r2:A, that no resistor reaches
*SPEF "IEEE 1481-1998"
*DESIGN "invx1_m2_10"
*DATE ""
*VENDOR "lipole"
*PROGRAM "lipole"
*VERSION "0.1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 UH

*NAME_MAP
*1 invx1_m2_10
*2 drv
*3 r1
*4 r2

*D_NET *1 1.84542

*CONN
*I *2:Y O *D INVx1_ASAP7_75t_R
*I *3:A I *D INVx1_ASAP7_75t_R // point far
*I *4:A I *D INVx1_ASAP7_75t_R // point near

*CAP
1 *2:Y 0
2 *1:1 0.092271
3 *1:2 0.184542
4 *1:3 0.184542
5 *1:4 0.184542
6 *1:5 0.184542
7 *1:6 0.184542
8 *1:7 0.184542
9 *1:8 0.184542
10 *1:9 0.184542
11 *1:10 0.184542
12 *1:11 0.092271
13 *3:A 0

*RES
1 *2:Y *1:1 0.0172
2 *1:1 *1:2 0.0462311
3 *1:2 *1:3 0.0462311
4 *1:3 *1:4 0.0462311
5 *1:4 *1:5 0.0462311
6 *1:5 *1:6 0.0462311
7 *1:6 *1:7 0.0462311
8 *1:7 *1:8 0.0462311
9 *1:8 *1:9 0.0462311
10 *1:9 *1:10 0.0462311
11 *1:10 *1:11 0.0462311
12 *1:11 *3:A 0.0172
*END
