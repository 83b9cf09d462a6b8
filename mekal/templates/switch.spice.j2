* {{ record.name }} : path-sized switch, {{ sizing.fingers }} finger{{ "s" if sizing.fingers > 1 }} of {{ sizing.finger_w | um }} um, drop window {{ record.drop_min_mv }} to {{ record.drop_max_mv }} mV
* Written by mekal from its record (mekal/templates/switch.spice.j2).
.subckt {{ record.name }} A B G BULK
XM A G B BULK {{ record.model }} w={{ sizing.width | um }}u l={{ record.l | um }}u ng={{ sizing.fingers }} m=1
* dummies: gate at the off level, both diffusions on the end strip's net
{%- for net in record.dummy_nets() %}
XD{{ loop.index }} {{ net }} BULK {{ net }} BULK {{ record.model }} w={{ sizing.finger_w | um }}u l={{ record.l | um }}u ng=1 m=1
{%- endfor %}
.ends {{ record.name }}
