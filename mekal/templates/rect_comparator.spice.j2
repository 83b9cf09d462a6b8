* {{ record.name }} : folded-cascode comparator with its own bias and start-up
* Written by mekal from its record (mekal/templates/rect_comparator.spice.j2).
* OUT is high while INP is above INN.
.subckt {{ record.name }} INP INN OUT VDD VSS
* reference: beta multiplier, its current set by rhigh
XR1  nb   nb   VSS  VSS  sg13_hv_nmos {{ record.size("reference_n") }} ng=1 m=1
XR2  pb   nb   sr   VSS  sg13_hv_nmos {{ record.size("reference_n", record.reference_ratio) }} ng=1 m=1
XRR  sr   VSS  VSS  rhigh w={{ record.resistor_w | um }}u l={{ record.resistor_l | um }}u
XRP1 pb   pb   VDD  VDD  sg13_hv_pmos {{ record.size("reference_p") }} ng=1 m=1
XRP2 nb   pb   VDD  VDD  sg13_hv_pmos {{ record.size("reference_p") }} ng=1 m=1
* start-up: su follows VDD while the reference is off and pulls pb down
XSU  pb   su   VSS  VSS  sg13_hv_nmos {{ record.size("startup") }} ng=1 m=1
XSD  su   nb   VSS  VSS  sg13_hv_nmos {{ record.size("startup_sink") }} ng=1 m=1
XSP  su   VDD  VDD  VDD  sg13_hv_pmos {{ record.size("startup_pull") }} ng=1 m=1
XSC  VDD  su   VDD  VDD  sg13_hv_pmos {{ record.size("startup_cap") }} ng=1 m=1
* cascode gate bias, one low-density diode each
XBP1 pcas nb   VSS  VSS  sg13_hv_nmos {{ record.size("pcas_sink") }} ng=1 m=1
XBP2 pcas pcas VDD  VDD  sg13_hv_pmos {{ record.size("pcas_diode") }} ng=1 m=1
XBN1 ncas pb   VDD  VDD  sg13_hv_pmos {{ record.size("ncas_source") }} ng=1 m=1
XBN2 ncas ncas VSS  VSS  sg13_hv_nmos {{ record.size("ncas_diode") }} ng=1 m=1
* first stage: input pair, folding sources and cascodes, cascoded load
XT   tail nb   VSS  VSS  sg13_hv_nmos {{ record.size("tail") }} ng=1 m=1
XPAIR INP  INN  f1   f2   tail VSS {{ pair.name }}
XF1  f1   pb   VDD  VDD  sg13_hv_pmos {{ record.size("fold") }} ng=1 m=1
XF2  f2   pb   VDD  VDD  sg13_hv_pmos {{ record.size("fold") }} ng=1 m=1
XC1  nd   pcas f1   VDD  sg13_hv_pmos {{ record.size("fold_cascode") }} ng=1 m=1
XC2  n1   pcas f2   VDD  sg13_hv_pmos {{ record.size("fold_cascode") }} ng=1 m=1
XLOAD nd   n1   ncas VSS  VSS  {{ load.name }}
* keep-alive currents into both sides of the load, so a starved folding branch
* leaves no node without a DC path
XKA1 nd   pb   VDD  VDD  sg13_hv_pmos {{ record.size("keep") }} ng=1 m=1
XKA2 n1   pb   VDD  VDD  sg13_hv_pmos {{ record.size("keep") }} ng=1 m=1
* clamp of n1 while OUT is high; XKR lifts kk to VDD while OUT is low
XKD  n1   n1   kk   VSS  sg13_hv_nmos {{ record.size("clamp") }} ng=1 m=1
XKS  kk   OUT  x    VSS  sg13_hv_nmos {{ record.size("clamp_switch") }} ng=1 m=1
XKR  kk   OUT  VDD  VDD  sg13_hv_pmos {{ record.size("clamp_return") }} ng=1 m=1
* second stage and output inverter
XS2  x    n1   VSS  VSS  sg13_hv_nmos {{ record.size("stage2") }} ng=1 m=1
XS2P x    pb   VDD  VDD  sg13_hv_pmos {{ record.size("stage2_source") }} ng=1 m=1
XIN  OUT  x    VSS  VSS  sg13_hv_nmos {{ record.size("inverter_n") }} ng=1 m=1
XIP  OUT  x    VDD  VDD  sg13_hv_pmos {{ record.size("inverter_p") }} ng=1 m=1
.ends {{ record.name }}
