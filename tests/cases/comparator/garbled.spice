* garbled.spice : rect_comparator stand-in cut off in its core line
.subckt rect_comparator INP INN OUT VDD VSS
Bcore core  VSS   V = v(VDD,VSS) / 2 * (1 + tanh(2 * 1000 / v(VDD,VSS)
Bout  VSS   OUT   I = 
