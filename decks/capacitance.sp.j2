* kuvas pin capacitance {{ cell }} pin {{ pin }} corner {{ corner }} side {% for other, level in state %}{{ other }}={{ level }} {% endfor %}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- models and cell ----------------------------------------------------------
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }} slew={{ slew }} load={{ load }} t2=100p

.option {{ options }}

* The operating point of the starting input vector, from the truth-table deck, is
* the first guess of every operating point this deck finds.
{% for node, volts in nodeset %}
.nodeset v({{ node }})={{ volts }}
{% endfor %}

* ---- stimulus ----------------------------------------------------------------
* The pin rises at t1 and falls at t2; the charge drawn from its source over
* each edge and its settling, over the swing, is the pin capacitance.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vin in 0 PWL(0 0 {{ t1 }} 0 {{ '{' }}{{ t1 }}+slew/0.8{{ '}' }} {vdd} {t2} {vdd} {t2+slew/0.8} 0)
{% for other, level in state %}
Vside_{{ other }} side_{{ other }} 0 {{ level }}
{% endfor %}
X1 {{ ports }} {{ cell }}
{% for output in outputs %}
Cload_{{ output }} out_{{ output }} 0 {load}
{% endfor %}

.control
save v(in) i(Vin) v(out_{{ outputs[0] }})
echo "kuvas begin 0"
let t2 = {{ t1 }} + {{ window }}
let stop = 2 * t2
alterparam t2 = $&t2
reset
tran 1e-13 $&stop 0 {{ step }}
let charge_rise = {{ unset }}
let charge_fall = {{ unset }}
meas tran charge_rise integ i(Vin) from={{ t1 }} to=$&t2
meas tran charge_fall integ i(Vin) from=$&t2 to=$&stop
let cap_rise = -charge_rise / {{ vdd }}
let cap_fall = charge_fall / {{ vdd }}
* The output must have settled at a rail before each window closes.
meas tran first find v(out_{{ outputs[0] }}) at=$&t2
let last = v(out_{{ outputs[0] }})[length(time) - 1]
let settled = (abs(first) <= 0.01 * {{ vdd }} | abs(first - {{ vdd }}) <= 0.01 * {{ vdd }}) & (abs(last) <= 0.01 * {{ vdd }} | abs(last - {{ vdd }}) <= 0.01 * {{ vdd }})
echo "kuvas point 0 pass $&settled cap_rise=$&cap_rise cap_fall=$&cap_fall"
quit
.endc
.end
