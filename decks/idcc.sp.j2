* kuvas constant-current gate voltage {{ title }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- model and device ----------------------------------------------------------
.include "{{ model }}"
.temp {{ temp }}
{{ device }}
* abstol stays at 1 pA; below it the model's current noise stops Newton, and
* each operating point falls back to gmin and source stepping.
.option reltol=1e-6 vntol=1e-9 itl1=1000 itl6=500

* An amplifier of high gain drives the gate until the forced drain current
* flows at the stated drain voltage. Its output swings VDD/2 about a centre
* set for each point from the expected gate voltage. An unlimited amplifier
* settled on spurious roots near -2.4 V and +3.1 V, and one centred at VDD/2
* ran into its limit and lost the loop. The nodeset needs the default solver,
* because KLU rejects it on this node.
.param centre={{ currents[0][2] }}
Icc  0 d 0
Vref ref 0 {{ sign * 0.1 }}
Bamp g 0 V = {centre} + {{ half }} * tanh({{ gain }} * (v(d) - v(ref)) / {{ half }})
X1 d g 0 0 kuvas_device
.nodeset v(g)={centre} v(d)={{ sign * 0.1 }}

.control
{% for current, magnitude, centre in currents %}
echo "kuvas begin {{ loop.index0 }}"
alterparam centre = {{ centre }}
reset
alter Icc dc = {{ current }}
op
let vg = {{ sign }} * v(g)
let id = {{ magnitude }}
let vd = {{ sign }} * v(d)
let pass = abs(vd - 0.1) lt {{ drain_error }}
echo "kuvas point {{ loop.index0 }} pass $&pass vg=$&vg id=$&id vd=$&vd"
destroy all
{% endfor %}
quit
.endc
.end
