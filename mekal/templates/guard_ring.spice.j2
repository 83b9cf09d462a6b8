* {{ record.name }} : {{ record.kind }} guard ring
* Written by mekal from its record (mekal/templates/guard_ring.spice.j2).
.subckt {{ record.name }} {{ record.net }}
.ends {{ record.name }}
