* {{ record.name }} : common-centroid differential pair, {{ pattern }}
* Written by mekal from its record (mekal/templates/diff_pair.spice.j2).
.subckt {{ record.name }} INP INN OUTP OUTN TAIL B
XA OUTP INP TAIL B {{ record.model }} w={{ side_w | um }}u l={{ record.l | um }}u ng={{ record.fingers }} m=1
XB OUTN INN TAIL B {{ record.model }} w={{ side_w | um }}u l={{ record.l | um }}u ng={{ record.fingers }} m=1
* dummies: gate at the off level, both diffusions on the end strip's net
{%- for net in record.dummy_nets() %}
XD{{ loop.index }} {{ net }} B {{ net }} B {{ record.model }} w={{ record.w | um }}u l={{ record.l | um }}u ng=1 m=1
{%- endfor %}
.ends {{ record.name }}
