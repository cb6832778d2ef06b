* kuvas arc {{ cell }} {{ related }} to {{ output }} side {{ side_text }} corner {{ corner }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- models and cell ----------------------------------------------------------
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }} slew=10p load=1f t2=100p
.option {{ options }}

* The operating point of the starting input vector, from the truth-table deck, is
* the first guess of every operating point this deck finds.
{% for node, volts in nodeset %}
.nodeset v({{ node }})={{ volts }}
{% endfor %}

* ---- stimulus ----------------------------------------------------------------
* The related pin rises at t1 and falls at t2; both ramps run rail to rail over slew/0.8.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vin in 0 PWL(0 0 {{ t1 }} 0 {{ '{' }}{{ t1 }}+slew/0.8{{ '}' }} {vdd} {t2} {vdd} {t2+slew/0.8} 0)
{% for pin, level in side %}
Vside_{{ pin }} side_{{ pin }} 0 {{ level }}
{% endfor %}
X1 {{ ports }} {{ cell }}
Cload out 0 {load}

.control
save v(in) v(out)
* A trailing zero keeps a deck of one point a vector, which ngspice can index.
compose slews values {{ slews | join(' ') }} 0
compose loads values {{ loads | join(' ') }} 0
let k = 0
while k < {{ count }}
  echo "kuvas begin $&k"
  let slew = slews[k]
  let load = loads[k]
  let ramp = slew / 0.8
  let window = 2 * ramp + {{ settle }} * load * {{ resistance }} + 20e-12
  let settled = 0
  let tries = 0
  while tries < 3
    let t2 = {{ t1 }} + ramp + window
    let stop = t2 + ramp + window
    let step = (ramp + window) / {{ divisions }}
    alterparam slew = $&slew
    alterparam load = $&load
    alterparam t2 = $&t2
    reset
    * Newton's current tolerance follows the point's own current, because a
    * fixed 1 pA made heavy loads of large cells iterate some 20 times a step.
    let tolerance = max(1e-12, 1e-6 * load * {{ vdd }} / (ramp + window))
    option abstol = $&tolerance
    tran 1e-13 $&stop 0 $&step
    * A point that ngspice could not run to its stop time ends the deck: its sweep goes
    * again, whole, with the next setting, so the points after it would be thrown away.
    let reached = 0
    let reached = time[length(time) - 1]
    if reached < 0.999 * stop
      quit
    end
{% if measure %}
    rusage totiter traniter tranpoints accept rejected
    let timepoints = length(time)
    let before = mean(time lt {{ t1 }}) * timepoints
    let first_steps = mean((time ge {{ t1 }}) & (time lt t2)) * timepoints
    let first_quiet = mean((time ge ({{ t1 }} + ramp)) & (time lt t2) & (abs(v(out) - {{ first_rail }}) le 0.01 * {{ vdd }})) * timepoints
    let second_quiet = mean((time ge (t2 + ramp)) & (abs(v(out) - {{ last_rail }}) le 0.01 * {{ vdd }})) * timepoints
    echo "kuvas cost $&k try $&tries timepoints $&timepoints before $&before first $&first_steps first_quiet $&first_quiet second_quiet $&second_quiet"
{% endif %}
    meas tran first find v(out) at=$&t2
    let last = v(out)[length(time) - 1]
    let settled = abs(first - {{ first_rail }}) <= 0.01 * {{ vdd }} & abs(last - {{ last_rail }}) <= 0.01 * {{ vdd }}
    if settled
      break
    end
    destroy all
    let window = 2 * window
    let tries = tries + 1
  end
  let delay_first = {{ unset }}
  let delay_second = {{ unset }}
  let slew_first = {{ unset }}
  let slew_second = {{ unset }}
  meas tran delay_first trig v(in) val={{ vin_mid }} rise=1 targ v(out) val={{ vout_mid }} {{ first_edge }}=1
  meas tran delay_second trig v(in) val={{ vin_mid }} fall=1 targ v(out) val={{ vout_mid }} {{ second_edge }}=1
  meas tran slew_first trig v(out) val={{ first_from }} {{ first_edge }}=1 targ v(out) val={{ first_to }} {{ first_edge }}=1
  meas tran slew_second trig v(out) val={{ second_from }} {{ second_edge }}=1 targ v(out) val={{ second_to }} {{ second_edge }}=1
  echo "kuvas point $&k pass $&settled delay_first=$&delay_first delay_second=$&delay_second slew_first=$&slew_first slew_second=$&slew_second window=$&window"
  destroy all
  let k = k + 1
end
quit
.endc
.end
