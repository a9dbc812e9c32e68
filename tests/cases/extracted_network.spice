* Hand-written for tests/test_wiring.py, resistor networks in the format of
* Magic's extraction (parasitics "rc"); the figures are worked in the tests
.subckt network VDD VSS OUT
* Two fingers of one pfet, the second with source and drain the other way round
XM1 OUT__t0 G VDD__t0 VDD nokit__pfet w=4 l=1
XM2 VDD__t1 G OUT__t1 VDD nokit__pfet w=4 l=1
* A dummy, and a narrower pfet with its drain on VSS and its gate on MID
XD VDD__t2 VDD VDD__t2 VDD nokit__pfet w=4 l=1
XM3 VSS__t0 MID__t0 VDD__t3 VDD nokit__pfet w=2 l=1
* VDD: series and parallel branches, each finger with its own 100 ohm
R1 VDD VDD__n0 2
R2 VDD__n0 VDD__n1 4
R3 VDD__n0 VDD__n2 6000m
R4 VDD__n1 VDD__t0 100
R5 VDD__n2 VDD__t1 100
R6 VDD VDD__t2 1
R7 VDD__n1 VDD__t3 10
* OUT: a loop of three resistors
R8 OUT OUT__a 3
R9 OUT OUT__b 6
R10 OUT__a OUT__b 3
R11 OUT__a OUT__t0 1
R12 OUT__b OUT__t1 1
R13 VSS VSS__t0 5
C1 OUT VSS 1e-15
.ends network
