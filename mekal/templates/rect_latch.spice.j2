{#- gates: an inverter, and a NAND whose first input is at the top of its stack -#}
{%- macro inverter(name, out, input, n, p) %}
X{{ name }}N {{ out }} {{ input }} VSS VSS sg13_hv_nmos {{ n }} ng=1 m=1
X{{ name }}P {{ out }} {{ input }} VDD VDD sg13_hv_pmos {{ p }} ng=1 m=1
{%- endmacro %}
{%- macro nand(name, out, inputs) %}
{%- for input in inputs %}
X{{ name }}N{{ loop.index }} {{ out if loop.first else name | lower ~ loop.index0 }} {{ input }} {{ "VSS" if loop.last else name | lower ~ loop.index }} VSS sg13_hv_nmos {{ record.size("logic_n") }} ng=1 m=1
{%- endfor %}
{%- for input in inputs %}
X{{ name }}P{{ loop.index }} {{ out }} {{ input }} VDD VDD sg13_hv_pmos {{ record.size("logic_p") }} ng=1 m=1
{%- endfor %}
{%- endmacro -%}
* {{ record.name }} : anti-oscillation latch, blanking timer and switch driver
* Written by mekal from its record (mekal/templates/rect_latch.spice.j2).
* GATE is low, and the switch on, from the first rise of CMP while armed to
* the first fall of CMP after the blanking time. VP held low arms the latch
* and holds GATE high. ZC rises when the latch disarms, and is cleared while
* ZCO is high, the latch is armed and its switch has not turned on.
.subckt {{ record.name }} CMP VP ZCO ZC GATE VDD VSS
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
* VP-low detector: vpn is high while VP is below an NMOS threshold
XDN  vpn  VP   VSS  VSS  sg13_hv_nmos {{ record.size("detector") }} ng=1 m=1
XDP  vpn  pb   VDD  VDD  sg13_hv_pmos {{ record.size("detector_source") }} ng=1 m=1
{{- inverter("D1", "lowb", "vpn", record.size("detector_n"), record.size("detector_p")) }}
{{- inverter("D2", "low", "lowb", record.size("logic_n"), record.size("logic_p")) }}
* Blanking timer. Matched sources feed the follower XTB onto the resistor
* and XTA onto the capacitor, so c stops rising, and tr rises, where c
* reaches t, after the resistor times the capacitor. XTS1 is always on and
* matches the switch XTS2 of the timed branch.
XTS1 vt1  VSS  VDD  VDD  sg13_hv_pmos {{ record.size("timer_switch") }} ng=1 m=1
XTS2 vt2  onb  VDD  VDD  sg13_hv_pmos {{ record.size("timer_switch") }} ng=1 m=1
XTC1 gt   pb   vt1  VDD  sg13_hv_pmos {{ record.size("timer_source") }} ng=1 m=1
XTC2 tr   pb   vt2  VDD  sg13_hv_pmos {{ record.size("timer_source") }} ng=1 m=1
XTB  gt   gt   t    VSS  sg13_hv_nmos {{ record.size("timer") }} ng=1 m=1
XTA  tr   gt   c    VSS  sg13_hv_nmos {{ record.size("timer") }} ng=1 m=1
XTR  t    VSS  VSS  rhigh w={{ record.resistor_w | um }}u l={{ record.timer_resistor_l | um }}u
XTK  c    VSS  cap_cmim w={{ record.timer_cap_w | um }}u l={{ record.timer_cap_l | um }}u
XTZ1 c    onb  VSS  VSS  sg13_hv_nmos {{ record.size("timer_reset") }} ng=1 m=1
XTZ2 tr   onb  VSS  VSS  sg13_hv_nmos {{ record.size("timer_reset") }} ng=1 m=1
{{- inverter("T1", "trb", "tr", record.size("timer_n"), record.size("timer_p")) }}
{{- inverter("T2", "done", "trb", record.size("logic_n"), record.size("logic_p")) }}
* Latch. Each latch NAND's feedback input is at the top of its stack, so
* while that NAND's output is held high the off feedback device parts it
* from the nodes below.
{{- inverter("C1", "cmpb", "CMP", record.size("logic_n"), record.size("logic_p")) }}
{{- inverter("C2", "cmpt", "cmpb", record.size("logic_n"), record.size("logic_p")) }}
* end of conduction: on, the blanking time over and CMP low
{{- nand("E", "endb", ["done", "cmpb", "on"]) }}
* armed, set while VP is low and cleared at the end of conduction
{{- nand("A", "arm", ["armb", "lowb"]) }}
{{- nand("B", "armb", ["arm", "endb"]) }}
* switch on, set by CMP while armed and cleared while disarmed or VP is low
{{- nand("S", "setb", ["cmpt", "arm", "lowb"]) }}
{{- nand("O", "on", ["onb", "setb"]) }}
{{- nand("F", "onb", ["on", "arm", "lowb"]) }}
* Turned on in this half cycle, set by on and cleared while VP is low. The
* clear of ZC waits for it rather than for onb, which rises with arm's own
* fall at the end of conduction and would race it.
{{- nand("T", "ton", ["tonb", "onb"]) }}
{{- nand("U", "tonb", ["ton", "lowb"]) }}
* ZC, set while disarmed and cleared by ZCO while armed and before turn-on
{{- nand("Q", "clrb", ["ZCO", "arm", "tonb"]) }}
{{- nand("Z", "ZC", ["zcb", "arm"]) }}
{{- nand("Y", "zcb", ["ZC", "clrb"]) }}
* Driver. GATE is low while on and VP is not low. The output stage takes VP
* itself as its second input, so VP falling below an NMOS threshold turns
* the switch off without waiting for the detector.
{{- nand("W", "swn", ["on", "lowb"]) }}
{{- inverter("G1", "drv", "swn", record.size("logic_n"), record.size("logic_p")) }}
XGN1 GATE drv  g1   VSS  sg13_hv_nmos {{ record.size("driver_n") }} ng=1 m=1
XGN2 g1   VP   VSS  VSS  sg13_hv_nmos {{ record.size("driver_n") }} ng=1 m=1
XGP1 GATE drv  VDD  VDD  sg13_hv_pmos {{ record.size("driver_p") }} ng=1 m=1
XGP2 GATE VP   VDD  VDD  sg13_hv_pmos {{ record.size("driver_p") }} ng=1 m=1
.ends {{ record.name }}
