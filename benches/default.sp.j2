* Default group between grid points: {{ cell }} at {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C)
* {{ pin }} {{ edge }} -> {{ output }} {{ out_edge }}, in each sensitising state at each point of the run list.
* A plain deck of its own, rendered from benches/default.sp.j2 by yocin defaultbetween; it shares no code with
* the characterisation session. Run by hand from its folder: ngspice -b {{ deck }}
*
* delay = t_out - t_in, the input's and the output's crossings of their thresholds ({{ v_in }} V, {{ v_out }} V).
* transition = o_b - o_a, the output's crossings of {{ o_first }} V then {{ o_second }} V.
* v_pre and v_end: the output at the edge's start and at the stop, which must sit at its two rails.

.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.include "{{ netlist }}"

* supplies
{% for s in supplies -%}
V{{ s.node }} {{ s.node }} 0 {{ s.level }}
{% endfor %}
* the cell, its ports in the netlist's order
X1 {{ nodes | join(" ") }} {{ cell }}

* inputs: each run sets the side levels and the ramp
{% for i in inputs -%}
V{{ i }} {{ i }} 0 pwl(0 0 1n 0)
{% endfor %}
* every output loaded by the run's load
{% for o in outputs -%}
C{{ o }} {{ o }} 0 1f
{% endfor %}
.control
set num_threads=1
option method=trap reltol=1e-4

* the run list: slew, load, stop time and the side inputs' levels
compose slews values {{ slews | join(" ") }}
compose loads values {{ loads | join(" ") }}
compose stops values {{ stops | join(" ") }}
{% for s in sides -%}
compose lv_{{ s.pin }} values {{ s.levels | join(" ") }}
{% endfor %}
* keep the driven pin and the output only
save v({{ pin }}) v({{ output }})

foreach k {{ runs | join(" ") }}
  * hold the side inputs
{% for s in sides %}
  let lv = lv_{{ s.pin }}[$k] * {{ vdd }}
  alter @v{{ s.pin }}[pwl] = [ 0 $&lv 1n $&lv ]
{%- endfor %}

  * ramp the pin from {{ t_start }} over the full swing
  let tr = slews[$k] / {{ frac }}
  let t1 = {{ t_start }} + tr
  alter @v{{ pin }}[pwl] = [ 0 {{ v0 }} {{ t_start }} {{ v0 }} $&t1 {{ v1 }} ]

  * load every output
  let ld = loads[$k]
{%- for o in outputs %}
  alter c{{ o }} = $&ld
{%- endfor %}

  * max step = min(ramp/{{ per_ramp }}, stop/{{ per_stop }})
  let tstop = stops[$k]
  let tmax = tr / {{ per_ramp }}
  if tmax gt tstop / {{ per_stop }}
    let tmax = tstop / {{ per_stop }}
  end
  tran $&tmax $&tstop 0 $&tmax

  * measure the crossings and the two levels
  meas tran t_in when v({{ pin }})={{ v_in }} {{ edge }}=1
  meas tran t_out when v({{ output }})={{ v_out }} {{ out_edge }}=1
  meas tran o_a when v({{ output }})={{ o_first }} {{ out_edge }}=1
  meas tran o_b when v({{ output }})={{ o_second }} {{ out_edge }}=1
  meas tran v_pre find v({{ output }}) at={{ t_start }}
  let t_end = tstop - 2 * tmax
  meas tran v_end find v({{ output }}) at=$&t_end
  echo "RESULT run=$k t_in=$&t_in t_out=$&t_out o_a=$&o_a o_b=$&o_b v_pre=$&v_pre v_end=$&v_end"
  destroy all
end
.endc
.end
