* {{ record.name }} : cap_cmim unit array, {{ rows }} x {{ columns }} units of {{ record.w | um }} x {{ record.l | um }} um, groups {{ counts | join(":") }} on a common centroid
* Written by mekal from its record (mekal/templates/cap_array.spice.j2).
.subckt {{ record.name }} {{ record.ports | join(" ") }}
{%- for count in counts %}
{%- set top = record.ports[loop.index0] %}
{%- for unit in range(count) %}
XC{{ loop.index }}_{{ top }} {{ top }} BOT cap_cmim w={{ record.w | um }}u l={{ record.l | um }}u m=1
{%- endfor %}
{%- endfor %}
* dummy ring: both plates on BOT
{%- for unit in range(dummies) %}
XD{{ loop.index }} BOT BOT cap_cmim w={{ record.w | um }}u l={{ record.l | um }}u m=1
{%- endfor %}
.ends {{ record.name }}
