* kuvas ID-VG sweep {{ title }}
{% for stamp in stamps %}
* {{ stamp }}
{% endfor %}

* ---- model and device ----------------------------------------------------------
.include "{{ model }}"
.temp {{ temp }}
{{ device }}
* abstol stays at 1 pA; below it the model's current noise stops Newton, and
* each operating point falls back to gmin and source stepping.
.option klu reltol=1e-6 vntol=1e-9 itl1=1000 itl6=500

* Both benches share the gate source; a p device is swept with mirrored biases.
Vg  g 0 0
Vdl dl 0 {{ sign * 0.1 }}
Vds ds 0 {{ sign * vdd }}
X1 dl g 0 0 kuvas_device
X2 ds g 0 0 kuvas_device

.control
dc Vg {{ sign * start }} {{ sign * vdd }} {{ sign * step }}
let n = length(v(g))
let k = 0
while k < n
  let index = k
  let vg = {{ sign }} * v(g)[k]
  let id = {{ -sign }} * i(Vdl)[k]
  echo "kuvas begin $&index"
  echo "kuvas point $&index pass 1 vg=$&vg id=$&id"
  let index = k + n
  let id = {{ -sign }} * i(Vds)[k]
  echo "kuvas begin $&index"
  echo "kuvas point $&index pass 1 vg=$&vg id=$&id"
  let k = k + 1
end
quit
.endc
.end
