* Held-out check (A1): direct pin capacitance of {{ cell }} at {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C)
* at {{ steps | length }} points drawn off the grid of lib/{{ corner }}/{{ cell }}.cap.json (seed {{ seed }}).
* A plain deck of its own, rendered from benches/heldout.sp.j2 by yocin.heldout; it shares no code with the
* characterisation session. Run by hand from its folder: ngspice -b heldout.sp
*
* C = Q / ((upper - lower)/100 * vdd), Q = the charge into the pin between the input's crossings of the slew
* thresholds, t1 < t2 in time order (a falling input crosses upper first).
* Q = -integ i(V) over [t1, t2]: ngspice counts a source's current positive from + through the source, so
* charge flowing out of the source into the pin is negative. Rising input: Q > 0; falling input: Q < 0.
{% if held -%}
* X_sw has every output loaded by CL, X_hold every output tied to its level before the edge; Miller = C_sw - C_hold.
* Each instance has its own source with the same waveform: one source would sum both charges.
{% else -%}
* X_sw has every output loaded by CL. No pin of the cell has a Miller part, so there is no held instance.
{% endif -%}
{% if flop -%}
* Every step first stores the flip-flop's state, as its latches may settle either way at the operating point.
* Through the operating point {{ clock }} is low and the data inputs sit at their levels before the edge. {{ clock }}
* then pulses high, which stores the next state of those levels, and falls once the outputs have settled (a wait
* of {{ wait }}). An inner wait later {{ clock }} rises again where the step needs it high before its
* edge, and the measured edge starts after another. v_<output> is the output's level at the edge's start, which
* must be the stored level, and the window is searched from the edge's start on (td), past the prologue's clock
* edges. The prologue's times are the session's convention, the one thing this deck shares with it; the wait
* is this check's own.
{% endif -%}
{% if owns -%}
* X_own has each three-state output on a ramp source of its own, straight on the output with no load, and every
* input at the level of a state that turns the output off: C = |Q| / ((upper - lower)/100 * vdd) is the output's
* own capacitance with its driver off, Q = -integ i(vz_<output>) between the output's own threshold crossings.
* Rising output: Q > 0; falling output: Q < 0. X_own idles in the other steps, X_sw and X_hold in its steps.
{% endif %}
.include "{{ header }}"
.include "{{ netlist }}"

* Supplies: VPWR = VPB = vdd, VGND = VNB = 0.
Vvpwr vpwr 0 {{ vdd }}

X_sw {{ sw_nodes | join(' ') }} {{ cell }}
{% for o in outputs -%}
{{ o.cap }} {{ o.sw }} 0 {{ first.load }}
{% endfor %}
{% if held -%}
X_hold {{ hold_nodes | join(' ') }} {{ cell }}
{% for o in outputs -%}
{{ o.held }} {{ o.hold }} 0 dc {{ first.held[o.held] }}
{% endfor %}
{% endif -%}
{% if flop -%}
* Inputs: the prologue, then a straight ramp on the driven pin (values of step 0; every step sets its own).
{% else -%}
* Inputs: a straight ramp on the driven pin, DC on the others (values of step 0; every step sets its own).
{% endif -%}
{% for i in inputs -%}
{{ i.src_sw }} {{ i.sw }} 0 pwl({{ first.pwl[i.src_sw] }})
{% if held -%}
{{ i.src_hold }} {{ i.hold }} 0 pwl({{ first.pwl[i.src_hold] }})
{% endif -%}
{% endfor %}
{% if owns -%}
* Three-state outputs: X_own, its output ramps and its inputs (values of step 0).
X_own {{ own_nodes | join(' ') }} {{ cell }}
{% for o in owns -%}
{{ o.src }} {{ o.node }} 0 pwl({{ first.pwl[o.src] }})
{% endfor -%}
{% for i in own_inputs -%}
{{ i.src }} {{ i.node }} 0 pwl({{ first.pwl[i.src] }})
{% endfor %}
{% endif -%}
.control
set num_threads=1
{% for s in steps %}
{% if s.own -%}
* step {{ s.index }}: {{ s.pin }} {{ s.edge }}, its own capacitance with the driver off, {{ s.kind }} point, slew {{ s.slew }} ps;
*   full swing {{ s.ramp }} from {{ s.t0 }} on {{ s.src }}; window: crossings of {{ s.v1 }} V then {{ s.v2 }} V; inputs {{ s.state }}
echo STEP {{ s.index }} {{ s.pin }} {{ s.edge }} own slew {{ s.slew }} ps
{% for src, pwl in s.pwl.items() -%}
alter @{{ src }}[pwl] = [ {{ pwl }} ]
{% endfor -%}
{% for o in outputs -%}
alter {{ o.cap }} = {{ s.load }}
{% if held -%}
alter {{ o.held }} dc = {{ s.held[o.held] }}
{% endif -%}
{% endfor -%}
delete all
save v({{ s.node }}) i({{ s.src }})
* max step = min(ramp/20, stop/2000)
tran {{ s.tmax }} {{ s.tstop }} 0 {{ s.tmax }}
meas tran t1 when v({{ s.node }})={{ s.v1 }} {{ s.cross }}=1
meas tran t2 when v({{ s.node }})={{ s.v2 }} {{ s.cross }}=1
meas tran q_own integ i({{ s.src }}) from=$&t1 to=$&t2
echo RESULT step={{ s.index }} t1=$&t1 t2=$&t2 q_own=$&q_own
destroy all
{% else -%}
* step {{ s.index }}: {{ s.pin }} {{ s.edge }}, {{ s.kind }} point, slew {{ s.slew }} ps, load {{ s.load }};
{% if s.prologue -%}
*   prologue: data {{ s.prologue.data }}, {{ clock }} pulse {{ s.prologue.pulse }} stores {{ s.prologue.stored }}, then {{ s.prologue.clock }};
{% endif -%}
*   full swing {{ s.ramp }} from {{ s.t0 }}; window: crossings of {{ s.v1 }} V then {{ s.v2 }} V; side inputs {{ s.state }},
*   for the arcs to {{ s.outputs }}
echo STEP {{ s.index }} {{ s.pin }} {{ s.edge }} slew {{ s.slew }} ps load {{ s.load }}
{% for src, pwl in s.pwl.items() -%}
alter @{{ src }}[pwl] = [ {{ pwl }} ]
{% endfor -%}
{% for o in outputs -%}
alter {{ o.cap }} = {{ s.load }}
{% if held -%}
alter {{ o.held }} dc = {{ s.held[o.held] }}
{% endif -%}
{% endfor -%}
delete all
save v({{ s.node }}) i({{ s.src_sw }}){% if held %} i({{ s.src_hold }}){% endif %}{% if flop %}{% for o in outputs %} v({{ o.sw }}){% endfor %}{% endif %}
* max step = min(ramp/20, stop/2000)
tran {{ s.tmax }} {{ s.tstop }} 0 {{ s.tmax }}
meas tran t1 when v({{ s.node }})={{ s.v1 }} {{ s.cross }}=1{{ s.td }}
meas tran t2 when v({{ s.node }})={{ s.v2 }} {{ s.cross }}=1{{ s.td }}
meas tran q_sw integ i({{ s.src_sw }}) from=$&t1 to=$&t2
{% if held -%}
meas tran q_hold integ i({{ s.src_hold }}) from=$&t1 to=$&t2
{% endif -%}
{% if flop -%}
{% for o in outputs -%}
meas tran {{ o.level }} find v({{ o.sw }}) at={{ s.t0 }}
{% endfor -%}
{% endif -%}
echo RESULT step={{ s.index }} t1=$&t1 t2=$&t2 q_sw=$&q_sw{% if held %} q_hold=$&q_hold{% endif %}{% if flop %}{% for o in outputs %} {{ o.level }}=$&{{ o.level }}{% endfor %}{% endif %}
destroy all
{% endif -%}
{% endfor %}
.endc
.end
