* Hand-written for tests/test_extracted_runs.py, in the format of Magic's extraction
* M6 in three fingers, one written source first, M1 in two, one written
* source first, and a dummy, an M4 finger and an NMOS on M6's nets that are
* none of them
.subckt miller_opamp VDD VSS INP INN
+ OUT IBIAS
X0 OUT__label4xt1 va__a_10_20t0 VDD__label0xt1 VDD__label0xt2 sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1.5
X1 VDD__label0xt3 va__a_10_20t1 OUT__label4xt2 VDD__label0xt2 sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58
+ as=6.96 ps=48.58 w=24 l=1.5
X2 OUT va VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1.5
X3 VDD__label0xt4 VDD__label0xt5 VDD__label0xt6 VDD__label0xt2 sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=0 ps=0 w=24 l=1.5
X4 va__a_10_20t3 x__a_30_40t0 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=2
X5 x__a_30_40t1 INN__label3xt0 tail VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1.5
X6 tail__a_50_60t0 INN x VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1.5
X7 OUT va VDD VSS sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1.5
X8 vz OUT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Rw0 va va__a_10_20t0 12.5
Rw1 va va__a_10_20t1 14.0
Cw0 INN__label3xt0 VSS 1e-15
Cw1 INN x__a_30_40t1
+ 2e-15
.ends miller_opamp
