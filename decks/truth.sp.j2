* kuvas truth table {{ cell }} corner {{ corner }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- models and cell ----------------------------------------------------------
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }}

* One transient walks through every input vector, starting from the operating
* point of the first (every input low). An operating point taken at each vector
* failed with every input high on XNOR2xp5 SL, AOI22xp33 L and MAJIxp5 R
* (singular matrix on an inner node held only by off devices, then gmin and
* source stepping failed); the transient reaches those states by switching.
* chgtol as in the arc decks: with the default 1e-14 C the walk of AOI22xp33 L
* stopped with a time step too small where two inputs switch together. rshunt
* as in the arc decks: without it, AOI22xp33 L aged found no first operating point.
.option klu method=gear reltol=1e-4 chgtol=1e-18 trtol=1 itl1=1000 itl4=100 itl6=500 rshunt=1e12

* ---- stimulus ----------------------------------------------------------------
* Vector k holds from k * {{ hold }} s; each input moves over {{ ramp }} s at the
* start of a vector and the outputs are read at its end.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
{% for pin, pwl in sources %}
Vpin_{{ pin }} pin_{{ pin }} 0 PWL({{ pwl }})
{% endfor %}
X1 {{ ports }} {{ cell }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
{% for vector in vectors %}
echo "kuvas begin {{ loop.index0 }}"
{% for pin in outputs %}
meas tran out_{{ pin }} find v(pin_{{ pin }}) at={{ vector.read }}
meas tran early_{{ pin }} find v(pin_{{ pin }}) at={{ vector.early }}
{% endfor %}
let settled = 1
{% for pin in outputs %}
if abs(out_{{ pin }} - early_{{ pin }}) > {{ 0.01 * vdd }}
  let settled = 0
end
{% endfor %}
echo "kuvas point {{ loop.index0 }} pass $&settled{% for pin in outputs %} out_{{ pin }}=$&out_{{ pin }}{% endfor %}"
{% endfor %}
quit
.endc
.end
