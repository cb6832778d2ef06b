* kuvas constant-current gate voltage {{ title }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- model and device ----------------------------------------------------------
.include "{{ model }}"
.temp {{ temp }}
{{ device }}
.option klu reltol=1e-6 abstol=1e-15 vntol=1e-9 itl1=1000 itl6=500

* An ideal amplifier drives the gate until the forced drain current flows at
* the stated drain voltage; the drain moves off it by v(g) / gain.
Icc  0 d 0
Vref ref 0 {{ sign * 0.1 }}
Eamp g 0 d ref {{ gain }}
X1 d g 0 0 kuvas_device
.nodeset v(g)={{ sign * guess }} v(d)={{ sign * 0.1 }}

.control
{% for current in currents %}
echo "kuvas begin {{ loop.index0 }}"
alter Icc dc = {{ sign * current }}
op
let vg = {{ sign }} * v(g)
let id = {{ current }}
let vd = {{ sign }} * v(d)
let pass = abs(vd - 0.1) lt {{ drain_error }}
echo "kuvas point {{ loop.index0 }} pass $&pass vg=$&vg id=$&id vd=$&vd"
destroy all
{% endfor %}
quit
.endc
.end
