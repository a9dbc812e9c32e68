* Hand-written for tests/test_wiring_model.py: the nulling network of a flat
* extraction with R (Magic's format), with the resistors that touch each
* terminal chosen so that their parallel values are round figures
.subckt excerpt VA VZ OUT VDD VSS
* M8: two PMOS fingers between VA and VZ, a dummy on VZ
X0 va__t1 vc vz__t2 vz sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.35
X1 vz__t3 vc va__t4 vz sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=0.35
X2 vz__t5 vz__t5 vz__t5 vz sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.58 as=0 ps=0 w=15 l=0.35
* M13: two NMOS fingers between VA and VP, and the poly from VP to VZ
X3 va__t6 VDD vp__t7 VSS sky130_fd_pr__nfet_01v8_lvt ad=3.9 pd=28.4 as=3.9 ps=28.4 w=13.5 l=0.5
X4 vp__t8 VDD va__t9 VSS sky130_fd_pr__nfet_01v8_lvt ad=3.9 pd=28.4 as=3.9 ps=28.4 w=13.5 l=0.5
X5 vz__t10 vp__t11 VSS sky130_fd_pr__res_high_po_0p35 l=0.55
* M6: a finger with its gate on VA, not in the nulling network
X6 OUT__t12 va__t13 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1.5
* M8, first finger: 300 || 600 = 200 on the drain, 250 on the source
R0 va__t1 va__n1 300
R1 va__t1 va__n2 600
R2 vz__t2 vz__n1 250
* M8, second finger: 150 on the drain (VZ), 400 || 400 = 200 on the source (VA)
R3 vz__t3 vz__n1 150
R4 va__t4 va__n1 400
R5 va__t4 va__n2 400
* M13: 10 and 20 ohm, then 12 and 18 ohm
R6 va__t6 va 10
R7 vp__t7 vp 20
R8 vp__t8 vp 12
R9 va__t9 va 18
* The poly's heads: 40 on VZ, 30 || 60 = 20 on VP
R10 vz__t10 vz__n1 40
R11 vp__t11 vp 30
R12 vp__t11 vp__n1 60
* The rest of the nets
R13 va__n1 va 5
R14 va__n2 va 5
R15 vz__n1 vz 5
R16 OUT__t12 OUT 200
R17 vp__n1 vp 1
C0 va VSS 1e-15
C1 vz OUT 2e-15
.ends excerpt
