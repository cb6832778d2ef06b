* kuvas pin capacitance {{ cell }} pin {{ pin }} corner {{ corner }} side {% for other, level in state %}{{ other }}={{ level }} {% endfor %}

{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- models and cell ----------------------------------------------------------
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }} slew={{ slew }} load={{ load }} vfrom=0 vto=0
{% for node in free %}
.param ic_{{ loop.index0 }}=0
{% endfor %}

.option {{ options }}

* ---- stimulus ----------------------------------------------------------------
* The pin rises in the first run and falls in the second, each from the held
* levels of its starting vector (.ic); the charge drawn from its source over the
* edge and its settling, over the swing, is the pin capacitance.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vin {{ input }} 0 PWL(0 {vfrom} {{ t1 }} {vfrom} {{ '{' }}{{ t1 }}+slew/0.8{{ '}' }} {vto})
{% for other, level in state %}
Vside_{{ other }} pin_{{ other }} 0 {{ level }}
{% endfor %}
X1 {{ ports }} {{ cell }}
{% for output in outputs %}
Cload_{{ output }} pin_{{ output }} 0 {load}
{% endfor %}
{% for node in free %}
.ic v({{ node }})={ic_{{ loop.index0 }}}
{% endfor %}

.control
save v({{ input }}) i(Vin) v(pin_{{ outputs[0] }})
let stop = {{ t1 }} + {{ window }}
let k = 0
while k < 2
  echo "kuvas begin $&k"
{% for node in free %}
  let level = k * {{ table[loop.index0][1] }} + (1 - k) * {{ table[loop.index0][0] }}
  alterparam ic_{{ loop.index0 }} = $&level
{% endfor %}
  let low = k * {{ vdd }}
  let high = (1 - k) * {{ vdd }}
  alterparam vfrom = $&low
  alterparam vto = $&high
  reset
  tran 1e-13 $&stop 0 {{ step }}
  let charge = {{ unset }}
  meas tran charge integ i(Vin) from={{ t1 }} to=$&stop
  let cap = (2 * k - 1) * charge / {{ vdd }}
  * The output must start and end at a rail.
  meas tran first find v(pin_{{ outputs[0] }}) at={{ t1 }}
  let last = v(pin_{{ outputs[0] }})[length(time) - 1]
  let settled = (abs(first) <= 0.01 * {{ vdd }} | abs(first - {{ vdd }}) <= 0.01 * {{ vdd }}) & (abs(last) <= 0.01 * {{ vdd }} | abs(last - {{ vdd }}) <= 0.01 * {{ vdd }})
  echo "kuvas point $&k pass $&settled cap=$&cap"
  destroy all
  let k = k + 1
end
quit
.endc
.end
