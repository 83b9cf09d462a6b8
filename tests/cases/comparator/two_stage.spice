* two_stage.spice : transistor-level rect_comparator stand-in for bench trials
* A test input, not a design. NMOS followers shift both inputs down by a
* gate drop into an NMOS pair with a PMOS mirror, and a PMOS common-source
* stage drives OUT. Rb and the diode XMb set about 130 nA at 3.3 V.
.subckt rect_comparator INP INN OUT VDD VSS

* bias
Rb    VDD   nb    20meg
XMb   nb    nb    VSS   VSS   sg13_hv_nmos w=2u l=2u ng=1 m=1

* followers
XF1   VDD   INP   sp    VSS   sg13_hv_nmos w=2u l=1u ng=1 m=1
XF2   VDD   INN   sn    VSS   sg13_hv_nmos w=2u l=1u ng=1 m=1
XS1   sp    nb    VSS   VSS   sg13_hv_nmos w=2u l=2u ng=1 m=1
XS2   sn    nb    VSS   VSS   sg13_hv_nmos w=2u l=2u ng=1 m=1

* pair and mirror
XM1   d1    sp    tail  VSS   sg13_hv_nmos w=4u l=1u ng=1 m=1
XM2   d2    sn    tail  VSS   sg13_hv_nmos w=4u l=1u ng=1 m=1
XT    tail  nb    VSS   VSS   sg13_hv_nmos w=4u l=2u ng=1 m=1
XL1   d1    d2    VDD   VDD   sg13_hv_pmos w=2u l=1u ng=1 m=1
XL2   d2    d2    VDD   VDD   sg13_hv_pmos w=2u l=1u ng=1 m=1

* output stage
XP2   OUT   d1    VDD   VDD   sg13_hv_pmos w=4u l=1u ng=1 m=1
XN2   OUT   nb    VSS   VSS   sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends rect_comparator
