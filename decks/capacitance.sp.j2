* kuvas pin capacitance {{ cell }} pin {{ pin }} corner {{ corner }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- models and cell ----------------------------------------------------------
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }} slew={{ slew }} load={{ load }} t2=100p{% for other in others %} level_{{ other }}=0{% endfor %}

* 1 TOhm from every node to ground (rshunt) gives an inner node held only by off
* devices a path to ground: without it, XNOR2xp5 in SL aged found no operating
* point with B high. On 38 decks of XNOR2xp5 SL, AOI22xp33 L and NAND3xp33 R,
* fresh and aged, that ran both ways, it moved no delay by more than 0.2%.
.option klu method=gear reltol=1e-4 chgtol=1e-18 trtol=1 itl1=1000 itl4=100 itl6=500 rshunt=1e12

* ---- stimulus ----------------------------------------------------------------
* The pin rises at t1 and falls at t2; the charge drawn from its source over
* each edge and its settling, over the swing, is the pin capacitance.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vin in 0 PWL(0 0 {{ t1 }} 0 {{ '{' }}{{ t1 }}+slew/0.8{{ '}' }} {vdd} {t2} {vdd} {t2+slew/0.8} 0)
{% for other in others %}
Vside_{{ other }} side_{{ other }} 0 {level_{{ other }}}
{% endfor %}
X1 {{ ports }} {{ cell }}
{% for output in outputs %}
Cload_{{ output }} out_{{ output }} 0 {load}
{% endfor %}

.control
save v(in) i(Vin) v(out_{{ outputs[0] }})
{% for state in states %}
echo "kuvas begin {{ loop.index0 }}"
{% for other, level in state %}
alterparam level_{{ other }} = {{ level }}
{% endfor %}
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
echo "kuvas point {{ loop.index0 }} pass $&settled cap_rise=$&cap_rise cap_fall=$&cap_fall"
destroy all
{% endfor %}
quit
.endc
.end
