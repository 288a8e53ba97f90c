* Three-state disable check: {{ cell }} at {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C)
* TE_B rises at slew {{ slew }} into a load of {{ load }}; Z is released against a pull resistor.
* A plain deck of its own, rendered from benches/disable.sp.j2 by yocin disablecheck; it shares no code with
* the characterisation session. Run by hand from its folder: ngspice -b disable.sp
*
* Edge rise (Liberty's 0 -> Z): A at 0, the pull to vdd. Edge fall (1 -> Z): A at vdd, the pull to ground.
* delay = t_mv - t_in. t_in: TE_B crosses {{ v_in }} V rising. z0: Z at {{ t_pre }}, before the edge.
* t_mv: Z first reaches z0 + {{ move }} vdd (rise) or z0 - {{ move }} vdd (fall).

.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.include "{{ netlist }}"

* supplies
{% for s in supplies -%}
V{{ s.node }} {{ s.node }} 0 {{ s.level }}
{% endfor %}
* the cell, its ports in the netlist's order
X1 {{ nodes | join(" ") }} {{ cell }}

* inputs: A held (each edge sets its level), TE_B a straight ramp from {{ t_start }}
VA a 0 dc 0
VTE te_b 0 pwl(0 0 {{ t_start }} 0 {{ t_end }} {{ vdd }})

* output: the load and the pull (each run sets the resistance and the pull's rail)
CL z 0 {{ load }}
RPULL z pull {{ pulls[0] }}
VPULL pull 0 dc {{ vdd }}

.control
set num_threads=1
option method=trap reltol=1e-4

* set each edge's levels
let a_rise = 0
let a_fall = {{ vdd }}
let rail_rise = {{ vdd }}
let rail_fall = 0
let sign_rise = 1
let sign_fall = -1

* keep TE_B and Z only
save v(te_b) v(z)
foreach edge rise fall
  * hold A, aim the pull
  let level = a_{$edge}
  let rail = rail_{$edge}
  alter va dc = $&level
  alter vpull dc = $&rail
  foreach pull {{ pulls | join(" ") }}
    alter rpull = $pull

    * stop one time constant of the pull on the load plus {{ extra }} after the ramp
    let tstop = {{ t_end }} + $pull * ({{ load }} + {{ extra }})

    * max step = min(ramp/{{ per_ramp }}, stop/{{ per_stop }})
    let tmax = {{ ramp }} / {{ per_ramp }}
    if tmax gt tstop / {{ per_stop }}
      let tmax = tstop / {{ per_stop }}
    end
    tran $&tmax $&tstop 0 $&tmax

    * measure the input's threshold and the output's move
    meas tran t_in when v(te_b)={{ v_in }} rise=1
    meas tran z0 find v(z) at={{ t_pre }}
    let target = z0 + sign_{$edge} * {{ move }} * {{ vdd }}
    meas tran t_mv when v(z)=$&target {$edge}=1
    echo "RESULT edge=$edge pull=$pull t_in=$&t_in z0=$&z0 t_mv=$&t_mv"
    destroy all
  end
end
.endc
.end
