* kuvas path {{ title }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- models and cells ----------------------------------------------------------
.include "{{ model }}"
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.option {{ options }}

* ---- supplies and inputs -------------------------------------------------------
* The start pin ramps rail to rail over slew/0.8 once the design has settled; the
* other inputs hold the levels under which every stage of the path switches.
Vvdd vdd 0 {{ vdd }}
Vvss vss 0 0
Vstart {{ start }} 0 PWL(0 {{ start_from }} {{ edge }} {{ start_from }} {{ edge_end }} {{ start_to }})
{% for node, level in held %}
Vhold_{{ node }} {{ node }} 0 {{ level }}
{% endfor %}

* ---- mapped design -------------------------------------------------------------
{% for line in instances %}
{{ line }}
{% endfor %}
{% for node in outputs %}
Cload_{{ node }} {{ node }} 0 {{ load }}
{% endfor %}

* Every mapped net starts at its logic level and the run starts with uic, because
* a .nodeset alone left an aged mapped design without an operating point. The
* inner nodes of the cells settle before the edge.
{% for node, level in levels %}
.ic v({{ node }})={{ level }}
{% endfor %}

.control
echo "kuvas begin 0"
tran {{ step }} {{ stop }} 0 {{ step }} uic

* every net at its logic level before the edge and at the stop time
let unsettled = 0
{% for node, before, after in checks %}
meas tran before{{ loop.index0 }} find v({{ node }}) at={{ edge }}
let after{{ loop.index0 }} = v({{ node }})[length(time) - 1]
let unsettled = unsettled + (abs(before{{ loop.index0 }} - {{ before }}) gt {{ tolerance }}) + (abs(after{{ loop.index0 }} - {{ after }}) gt {{ tolerance }})
{% endfor %}

* path nets: 50% crossing and 10-90% slew after the edge starts
{% for node, direction, middle, first, second in crossings %}
let cross{{ loop.index0 }} = {{ unset }}
let slew{{ loop.index0 }} = {{ unset }}
meas tran cross{{ loop.index0 }} when v({{ node }})={{ middle }} {{ direction }}=1 td={{ edge }}
meas tran slew{{ loop.index0 }} trig v({{ node }}) val={{ first }} {{ direction }}=1 td={{ edge }} targ v({{ node }}) val={{ second }} {{ direction }}=1 td={{ edge }}
{% endfor %}
let settled = unsettled = 0
echo "kuvas point 0 pass $&settled unsettled=$&unsettled {% for _ in crossings %}cross{{ loop.index0 }}=$&cross{{ loop.index0 }} slew{{ loop.index0 }}=$&slew{{ loop.index0 }} {% endfor %}"
quit
.endc
.end
