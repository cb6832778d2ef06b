* kuvas drain current at stated gate voltages {{ title }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- model and device ----------------------------------------------------------
.include "{{ model }}"
.temp {{ temp }}
{{ device }}
* abstol stays at 1 pA; below it the model's current noise stops Newton, and
* each operating point falls back to gmin and source stepping.
.option klu reltol=1e-6 vntol=1e-9 itl1=1000 itl6=500

Vg  g 0 0
Vdl dl 0 {{ sign * 0.1 }}
X1 dl g 0 0 kuvas_device

.control
{% for gate in gates %}
echo "kuvas begin {{ loop.index0 }}"
alter Vg dc = {{ gate }}
op
let vg = {{ sign }} * v(g)
let id = {{ -sign }} * i(Vdl)
echo "kuvas point {{ loop.index0 }} pass 1 vg=$&vg id=$&id"
destroy all
{% endfor %}
quit
.endc
.end
