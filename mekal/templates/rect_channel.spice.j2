* {{ record.name }} : one active diode of the rectifier bridge
* Written by mekal from its record (mekal/templates/rect_channel.spice.j2).
* The switch joins VP to VRECT from the comparator's first rise while armed
* to its first fall after the blanking time. ZC rises at the end of that
* conduction and falls when ZCO rises.
.subckt {{ record.name }} VP VRECT ZC ZCO VSS
XCMP VP   VRECT cmp  VRECT VSS {{ record.comparator.name }}
XLAT cmp  VP    ZCO  ZC    gate VRECT VSS {{ record.latch.name }}
XSW  VP   VRECT gate VRECT {{ record.switch.name }}
.ends {{ record.name }}
