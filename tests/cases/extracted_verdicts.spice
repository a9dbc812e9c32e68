* Hand-written for tests/test_wiring.py, in the format of Magic's extraction (parasitics "rc"),
* with one net on each side of twice and of half the assumed wiring capacitance
.subckt verdicts ABOVE_TWICE BELOW_TWICE ABOVE_HALF BELOW_HALF SIGNAL VDD VSS
Cw0 ABOVE_TWICE__label0xn0 VSS 5e-14
Cw1 ABOVE_TWICE VDD__label5xn0 3.01e-14
Cw2 BELOW_TWICE__label1xn0 VSS 5e-14
Cw3 BELOW_TWICE VDD__label5xn0 2.99e-14
Cw4 ABOVE_HALF__label2xn0 VSS 6e-15
Cw5 ABOVE_HALF VDD 4.1e-15
Cw6 BELOW_HALF__label3xn0 VSS 6e-15
Cw7 BELOW_HALF VDD 3.9e-15
Cw8 BELOW_HALF SIGNAL__label4xn0 5e-14
.ends verdicts
