{% import "lists.j2" as lists %}
* kuvas arc {{ cell }} {{ related }} to {{ output }} side {{ side_text }} corner {{ corner }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

{# One run: an edge of entry k from its start, with device shifts of set `variant` of
   group `group` where the deck has devices. #}
{% macro run(group) %}
  echo "kuvas begin $&{{ counter }}"
  let slew = slews[k]
  let load = loads[k]
  let rises = rising[k]
  let start = starts[k]
{% for node in free %}
  let level = table_{{ loop.index0 }}[start]
  alterparam ic_{{ loop.index0 }} = $&level
{% endfor %}
  let low = (1 - rises) * {{ vdd }}
  let high = rises * {{ vdd }}
  let begun = rises * {{ rail_before_rise }} + (1 - rises) * {{ rail_before_fall }}
  let final = rises * {{ rail_after_rise }} + (1 - rises) * {{ rail_after_fall }}
  alterparam vfrom = $&low
  alterparam vto = $&high
  let ramp = slew / 0.8
  let window = 2 * ramp + {{ settle }} * load * {{ resistance }} + 20e-12
  let settled = 0
  let tries = 0
  while tries < 3
    let stop = {{ t1 }} + ramp + window
    let step = (ramp + window) / {{ divisions }}
    alterparam slew = $&slew
    alterparam load = $&load
    reset
{% for device in devices %}
    let shift = shift_{{ group }}_{{ loop.index0 }}[variant]
    alter @v.x1.{{ device | lower }}[dc] = $&shift
{% endfor %}
    * Newton's current tolerance follows the point's own current, because a
    * fixed 1 pA made heavy loads of large cells iterate some 20 times a step.
    let tolerance = max(1e-12, 1e-6 * load * {{ vdd }} / (ramp + window))
    option abstol = $&tolerance
    tran 1e-13 $&stop 0 $&step
    * A run that ngspice could not take to its stop time ends the deck: its sweep goes
    * again, whole, with the next setting, so the runs after it would be thrown away.
    let reached = 0
    let reached = time[length(time) - 1]
    if reached < 0.999 * stop
      quit
    end
{% if measure %}
    rusage totiter traniter tranpoints accept rejected
    let timepoints = length(time)
    let before = mean(time lt {{ t1 }}) * timepoints
    let edge = mean(time ge {{ t1 }}) * timepoints
    let quiet = mean((time ge ({{ t1 }} + ramp)) & (abs(v({{ out }}) - final) le 0.01 * {{ vdd }})) * timepoints
    echo "kuvas cost $&{{ counter }} try $&tries timepoints $&timepoints before $&before first $&edge first_quiet $&quiet second_quiet 0"
{% endif %}
    meas tran first find v({{ out }}) at={{ t1 }}
    let last = v({{ out }})[length(time) - 1]
    let settled = abs(first - begun) <= 0.01 * {{ vdd }} & abs(last - final) <= 0.01 * {{ vdd }}
    if settled
      break
    end
    destroy all
    let window = 2 * window
    let tries = tries + 1
  end
  let delay = {{ unset }}
  let transition = {{ unset }}
  if rises
    meas tran delay trig v({{ input }}) val={{ vin_mid }} rise=1 targ v({{ out }}) val={{ vout_mid_rise }} {{ edge_rise }}=1
    meas tran transition trig v({{ out }}) val={{ from_rise }} {{ edge_rise }}=1 targ v({{ out }}) val={{ to_rise }} {{ edge_rise }}=1
  else
    meas tran delay trig v({{ input }}) val={{ vin_mid }} fall=1 targ v({{ out }}) val={{ vout_mid_fall }} {{ edge_fall }}=1
    meas tran transition trig v({{ out }}) val={{ from_fall }} {{ edge_fall }}=1 targ v({{ out }}) val={{ to_fall }} {{ edge_fall }}=1
  end
  echo "kuvas point $&{{ counter }} pass $&settled delay=$&delay slew=$&transition window=$&window"
  destroy all
{% endmacro %}
* ---- models and cell ----------------------------------------------------------
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }} slew=10p load=1f vfrom=0 vto=0
{% for node in free %}
.param ic_{{ loop.index0 }}=0
{% endfor %}
.option {{ options }}

* ---- stimulus ----------------------------------------------------------------
* Each run is one edge of the related pin, from low to high over slew/0.8, and
* starts from explicit levels on every node (.ic), those of its starting vector.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vin {{ input }} 0 PWL(0 {vfrom} {{ t1 }} {vfrom} {{ '{' }}{{ t1 }}+slew/0.8{{ '}' }} {vto})
{% for pin, level in side %}
Vside_{{ pin }} pin_{{ pin }} 0 {{ level }}
{% endfor %}
X1 {{ ports }} {{ cell }}
Cload {{ out }} 0 {load}
{% for node in free %}
.ic v({{ node }})={ic_{{ loop.index0 }}}
{% endfor %}

.control
save v({{ input }}) v({{ out }})
{{ lists.compose("slews", slews) }}
{{ lists.compose("loads", loads) }}
{{ lists.compose("rising", rising) }}
{{ lists.compose("starts", starts) }}
{% for node in free %}
{{ lists.compose("table_" ~ loop.index0, table[loop.index0]) }}
{% endfor %}
{% if devices %}
* Each group runs its member entries once for each of its sets of device shifts,
* shift_G_N[variant] being the value of the gate source of device N in set
* variant of group G.
let run = 0
{% for group in groups %}
{% set number = loop.index0 %}
{{ lists.compose("members_" ~ number, group.members) }}
{% for device in devices %}
{{ lists.compose("shift_" ~ number ~ "_" ~ loop.index0, group.shifts[loop.index0]) }}
{% endfor %}
let member = 0
while member < {{ group.members | length }}
let k = members_{{ number }}[member]
let variant = 0
while variant < {{ group.shifts[0] | length }}
{{ run(number) }}  let run = run + 1
  let variant = variant + 1
end
let member = member + 1
end
{% endfor %}
{% else %}
let k = 0
while k < {{ entries }}
{{ run(None) }}  let k = k + 1
end
{% endif %}
quit
.endc
.end
