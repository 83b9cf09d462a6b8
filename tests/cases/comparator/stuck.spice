* stuck.spice : rect_comparator stand-in whose OUT never moves
* A test input, not a design. OUT is held at VSS, or at VDD with high=1,
* whatever the inputs do, and the supply draws a fixed 200 nA.
.subckt rect_comparator INP INN OUT VDD VSS high=0
Bout  OUT   VSS   V = high * v(VDD,VSS)
Bsup  VDD   VSS   I = 200n
.ends rect_comparator
