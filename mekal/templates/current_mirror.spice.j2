* {{ record.name }} : cascoded current mirror 1:{{ record.ratio }}, {{ pattern }} ({{ order }})
* Written by mekal from its record (mekal/templates/current_mirror.spice.j2).
.subckt {{ record.name }} IN OUT VCAS VS B
XM1 X1 IN VS B {{ record.model }} w={{ (record.w * record.fingers) | um }}u l={{ record.l | um }}u ng={{ record.fingers }} m=1
XM2 X2 IN VS B {{ record.model }} w={{ (record.w * record.fingers * record.ratio) | um }}u l={{ record.l | um }}u ng={{ record.fingers * record.ratio }} m=1
XC1 IN VCAS X1 B {{ record.model }} w={{ (record.cas_w * record.cascode_fingers) | um }}u l={{ record.cas_l | um }}u ng={{ record.cascode_fingers }} m=1
XC2 OUT VCAS X2 B {{ record.model }} w={{ (record.cas_w * record.cascode_fingers * record.ratio) | um }}u l={{ record.cas_l | um }}u ng={{ record.cascode_fingers * record.ratio }} m=1
* dummies: gate at the off level, both diffusions on the end strip's net
{%- for net, w, l in record.dummies() %}
XD{{ loop.index }} {{ net }} B {{ net }} B {{ record.model }} w={{ w | um }}u l={{ l | um }}u ng=1 m=1
{%- endfor %}
.ends {{ record.name }}
