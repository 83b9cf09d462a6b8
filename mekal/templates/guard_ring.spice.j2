* {{ record.name }} : {{ record.kind }} guard ring{% if record.device %} around one {{ record.model }} row{% if record.own_tie %} in a tie ring of its own{% endif %}{% endif %}
* Written by mekal from its record (mekal/templates/guard_ring.spice.j2).
.subckt {{ record.name }} {{ record.ports | join(" ") }}
{%- if record.device %}
XM D G S {{ record.bulk }} {{ record.model }} w={{ (record.w * record.fingers) | um }}u l={{ record.l | um }}u ng={{ record.fingers }} m=1
* dummies: gate at the off level, both diffusions on the end strip's net
{%- for net in record.dummy_nets() %}
XD{{ loop.index }} {{ net }} {{ record.bulk }} {{ net }} {{ record.bulk }} {{ record.model }} w={{ record.w | um }}u l={{ record.l | um }}u ng=1 m=1
{%- endfor %}
{%- endif %}
.ends {{ record.name }}
