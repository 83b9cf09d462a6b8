* caps_1_8, extracted by Magic
* Test input: a copy of signoff's extraction of caps_1_8, with four of its 16 dummies
.subckt caps_1_8 TOP1 TOP2 BOT
X4 TOP2 BOT cap_cmim l=4u w=4u
X8 TOP2 BOT cap_cmim l=4u w=4u
X10 TOP2 BOT cap_cmim l=4u w=4u
X12 TOP2 BOT cap_cmim l=4u w=4u
X15 TOP1 BOT cap_cmim l=4u w=4u
X17 TOP2 BOT cap_cmim l=4u w=4u
X20 TOP2 BOT cap_cmim l=4u w=4u
X21 TOP2 BOT cap_cmim l=4u w=4u
X22 TOP2 BOT cap_cmim l=4u w=4u
X0 BOT BOT cap_cmim l=4u w=4u
X1 BOT BOT cap_cmim l=4u w=4u
X2 BOT BOT cap_cmim l=4u w=4u
X3 BOT BOT cap_cmim l=4u w=4u
Cw0 BOT TOP1 1.20878e-14
Cw1 BOT TOP2 9.67237e-14
Cw2 BOT untied_substrate 3.38461e-14
Cw3 TOP1 TOP2 5.2527e-15
Cw4 TOP1 untied_substrate 1.30198e-15
Cw5 TOP2 untied_substrate 6.44766e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends caps_1_8
