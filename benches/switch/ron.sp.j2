switch on-current bench: {{ model }} l={{ l }}u, fully on, drain current per um against Vds
* The run places the model lines, .temp and the parameter vdd ahead of this body.
* {{ fingers }} fingers of {{ finger_w }} um (w={{ width }}u ng={{ fingers }}). As in the rectifier,
* the drain and bulk sit at the rail and the source is driven beyond it by vds.

{%- if type == "n" %}

* gate at the supply, drain and bulk at 0 V, source at -vds
Vg    g 0 {vdd}
Vds   0 s 0
XM1   0 g s 0 {{ model }} w={{ width }}u l={{ l }}u ng={{ fingers }} m=1
{%- else %}

* gate at 0 V, drain and bulk at the supply, source at the supply plus vds
Vd    d 0 {vdd}
Vg    g 0 0
Vds   s d 0
XM1   d g s d {{ model }} w={{ width }}u l={{ l }}u ng={{ fingers }} m=1
{%- endif %}

.control
dc Vds {{ steps[0] }}m {{ steps[-1] }}m {{ steps[1] - steps[0] }}m
let ua = -i(Vds) * 1e6 / {{ width }}
let points = length(ua)
echo "points = $&points"
{%- for step in steps %}
let ua_per_um_{{ "%03d" % step }} = ua[{{ loop.index0 }}]
echo "ua_per_um_{{ "%03d" % step }} = $&ua_per_um_{{ "%03d" % step }}"
{%- endfor %}
.endc
