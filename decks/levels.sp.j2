{% import "lists.j2" as lists %}
* kuvas node levels {{ cell }} corner {{ corner }} {{ purpose }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- models and cell ----------------------------------------------------------
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }} ramp=1p stop=1n largest=1p
{% for pin in inputs %}
.param from_{{ pin }}=0 to_{{ pin }}=0
{% endfor %}
{% for node in free %}
.param ic_{{ loop.index0 }}=0
{% endfor %}
.option {{ options }}

* ---- stimulus ----------------------------------------------------------------
* Each run starts from explicit levels on every node and moves at most one
* input from its start level to its end level over one ramp. The levels are
* .ic without uic: ngspice holds every named node at its level while it solves
* the start, so the device models' internal nodes start settled too. Under uic
* they start at 0 V and need steps near 1e-18 s, which a hold's step limit
* refuses as a time step too small.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
{% for pin in inputs %}
Vpin_{{ pin }} pin_{{ pin }} 0 PWL(0 {from_{{ pin }}} {{ t1 }} {from_{{ pin }}} {{ '{' }}{{ t1 }}+ramp{{ '}' }} {to_{{ pin }}})
{% endfor %}
X1 {{ ports }} {{ cell }}
{% for node in free %}
.ic v({{ node }})={ic_{{ loop.index0 }}}
{% endfor %}

.control
{{ lists.compose("starts", starts) }}
{{ lists.compose("ramps", ramps) }}
{{ lists.compose("stops", stops) }}
{% for pin in inputs %}
{{ lists.compose("from_" ~ pin ~ "_table", levels[pin][0]) }}
{{ lists.compose("to_" ~ pin ~ "_table", levels[pin][1]) }}
{% endfor %}
{% for node in free %}
{{ lists.compose("table_" ~ loop.index0, table[loop.index0]) }}
{% endfor %}
let k = 0
while k < {{ count }}
  echo "kuvas begin $&k"
  let start = starts[k]
{% for node in free %}
  let level = table_{{ loop.index0 }}[start]
  alterparam ic_{{ loop.index0 }} = $&level
{% endfor %}
{% for pin in inputs %}
  let level = from_{{ pin }}_table[k]
  alterparam from_{{ pin }} = $&level
  let level = to_{{ pin }}_table[k]
  alterparam to_{{ pin }} = $&level
{% endfor %}
  let ramp = ramps[k]
  let stop = stops[k]
  let largest = stop / {{ divisions }}
  alterparam ramp = $&ramp
  alterparam stop = $&stop
  reset
  tran 1e-13 $&stop 0 $&largest
  let reached = 0
  let reached = time[length(time) - 1]
  let ran = reached >= 0.999 * stop
{% for node in free %}
  let l{{ loop.index0 }} = "{{ node }}"[length(time) - 1]
{% endfor %}
  echo "kuvas point $&k pass $&ran{% for node in free %} l{{ loop.index0 }}=$&l{{ loop.index0 }}{% endfor %}"
  destroy all
  let k = k + 1
end
quit
.endc
.end
