* kuvas start check {{ case }} {{ cell }} corner {{ corner }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- models and cell ----------------------------------------------------------
.include "{{ model }}"
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }}
.option {{ options }}

* ---- stimulus ----------------------------------------------------------------
* The run starts from the held levels of its first vector; each input takes
* the edges of the case's history, and the measured edge comes last.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
{% for pin, points in sources %}
Vpin_{{ pin }} pin_{{ pin }} 0 PWL({{ points }})
{% endfor %}
X1 {{ ports }} {{ cell }}
Cload {{ out }} 0 {{ load }}
{% for node, level in held %}
.ic v({{ node }})={{ level }}
{% endfor %}

.control
save v({{ input }}) v({{ out }})
echo "kuvas begin 0"
tran 1e-13 {{ stop }} 0 {{ step }}
let delay = {{ unset }}
let transition = {{ unset }}
meas tran delay trig v({{ input }}) val={{ vin_mid }} {{ edge }}=1 td={{ before }} targ v({{ out }}) val={{ vout_mid }} {{ out_edge }}=1 td={{ before }}
meas tran transition trig v({{ out }}) val={{ first }} {{ out_edge }}=1 td={{ before }} targ v({{ out }}) val={{ second }} {{ out_edge }}=1 td={{ before }}
meas tran begun find v({{ out }}) at={{ before }}
let last = v({{ out }})[length(time) - 1]
let settled = abs(begun - {{ out_before }}) <= 0.01 * {{ vdd }} & abs(last - {{ out_after }}) <= 0.01 * {{ vdd }}
echo "kuvas point 0 pass $&settled delay=$&delay slew=$&transition"
quit
.endc
.end
