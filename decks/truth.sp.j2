* kuvas truth table and operating points {{ cell }} corner {{ corner }} settings {{ setting }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- models and cell ----------------------------------------------------------
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }}{% for pin in inputs %} level_{{ pin }}=0{% endfor %}

* The DC operating point of every input vector. A point found without a shunt
* gives the vector's held levels; the others are a first guess of the hold that
* takes their place (doc/characterisation.rst section 1.1).
.option {{ options }}

Vvdd vdd 0 {vdd}
Vvss vss 0 0
{% for pin in inputs %}
Vpin_{{ pin }} pin_{{ pin }} 0 {level_{{ pin }}}
{% endfor %}
X1 {{ ports }} {{ cell }}

.control
{% for vector in vectors %}
echo "kuvas begin {{ loop.index0 }}"
{% for pin, level in vector %}
alterparam level_{{ pin }} = {{ level }}
{% endfor %}
reset
op
print all
{% for pin in outputs %}
let out_{{ pin }} = v(pin_{{ pin }})
{% endfor %}
echo "kuvas point {{ loop.index0 }} pass 1{% for pin in outputs %} out_{{ pin }}=$&out_{{ pin }}{% endfor %}"
destroy all
{% endfor %}
quit
.endc
.end
