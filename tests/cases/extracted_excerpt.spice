* Hand-written for tests/test_wiring.py, in the format of Magic's extraction (parasitics "rc")
.subckt excerpt VA VZ
+ OUT VDD VSS
X0 VZ__label1xt0 VA__label0xt0 VSS__label4xt0 VSS__label4xt1 sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.5
X1 OUT__label2xt0 VA__label0xt1 VDD__label3xt0 VDD__label3xt0 sky130_fd_pr__pfet_01v8_lvt ad=4.205 pd=29.58 as=4.205 ps=29.58 w=14.5 l=0.35
Rw0 VA VA__label0xn0 3.2531
Rw1 VA__label0xn0 VA__label0xt0 14.6922
Rw2 VA__label0xn0 VA__label0xt1 14.049
Rw3 VZ VZ__label1xt0 55.8831
Rw4 OUT OUT__label2xt0 12.1901
Rw5 VDD VDD__label3xt0 0.865083
Rw6 VSS VSS__label4xt0 0.52
Rw7 VSS VSS__label4xt1 0.52
Cw0 VA__label0xn0 VSS 1.5e-15
Cw1 VA__label0xt0 VDD__label3xt0 2.5e-15
Cw2 VA__label0xt1 untied_substrate 5e-16
Cw3 VA VZ__label1xt0 4e-15
Cw4 VA__label0xn0 VA__label0xt1 7e-15
Cw5 VZ__label1xt0 OUT__label2xt0 6e-15
Cw6 VZ 0 3e-15
Cw7 VZ__label1xt0 VZ 9e-15
Cw8 OUT__label2xt0 VSS__label4xt1
+ 1.2e-14
Cw9 OUT
+ VDD 8e-15
Cw10 VDD VSS 2e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends excerpt
