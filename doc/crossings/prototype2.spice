* miller_opamp, second prototype, entered by hand
*******************************************************************************
* prototype2.spice   Second prototype of miller_opamp, entered by hand
*******************************************************************************

.subckt miller_opamp VDD VSS INP INN OUT IBIAS

* input pair and load mirror
XM1  X     INN   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=48  L=2    nf=4
XM2  VA    INP   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=48  L=2    nf=4
XM3  X     X     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=60  L=2    nf=4
XM4  VA    X     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=60  L=2    nf=4

* bias mirror
XM12 IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt W=8   L=2    nf=1
XM5  TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt W=48  L=2    nf=6
XM7  OUT   IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt W=96  L=2    nf=12
XM9  VC    IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt W=8   L=2    nf=1

* second stage
XM6  OUT   VA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=216 L=0.75 nf=8

* nulling device and its gate bias
XM11 VB    VB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=18  L=0.75 nf=1
XM10 VC    VC    VB    VB   sky130_fd_pr__pfet_01v8_lvt W=20  L=1    nf=2
XM8  VA    VC    VZ    VZ   sky130_fd_pr__pfet_01v8_lvt W=60  L=0.5  nf=4

* Miller capacitor
XCC  VZ    OUT   sky130_fd_pr__cap_mim_m3_1 W=33 L=33

.ends miller_opamp
