{#- yocin characterisation session: one ngspice process for one (cell, corner, pin group) (architecture 5.4).
    A job is one of three forms of this deck. One session (`line` none, every pin in `group`): the whole cell
    in one process, as the bench's jobs run it. A cell in pin groups: first its line job (`line` none, `group`
    empty), block 2's C_max line alone, which spans every pin's arcs (C_max the least load over them, tra, trb,
    tda and tdb the largest) and prints its five figures at 17 digits too; then one session a group (`line` the line
    job's figures), which takes them over exactly and runs blocks 1, 2 (effort) and 3 for its pins and the arcs
    they drive. A pin's block 1 sums its own C_in for its effort sweep, so a group's session needs nothing of
    another group.
    Plan "full" (yocin characterize) runs every block below. Plan "bench" (yocin bench, architecture 5.11)
    is the same deck cut to the bench figures: block 1 at the nominal point in the sensitising states only
    and its table at the slow-light grid point only (the largest slew, the smallest load), block 2 as
    here, no block 3; its numerics (method, reltol) are the change set's.
    Rendered by yocin.session; the rendered deck is plain ngspice, run by hand from its run folder with
    `ngspice -b session.sp`. The grids, pins, edges, side states and arcs are loops of the control
    language (`foreach`, `alter` on the sources and capacitors named through {$pin}, {$o}); the template
    unrolls nothing that grows with a grid, only the step body once per block (ngspice's control language
    has no subroutine). Each measured point prints one line
    `RESULT block=B pin=P [out=O] edge=E state=K i=I j=J key=value ...` and ends with `destroy all`
    (design review B2); ngspice prints names in lower case, the parser maps them back.
    The corner's nominal point (slew_nom per edge, load_nom) comes from its nominal job
    (decks/nominal.sp.j2) as `set` variables: this session holds no FO4 instance (review F2).
    One instance, X_sw (review F2, architecture 5.9): block 1 runs each point twice, free and with the
    outputs held at their pre-edge level through RH_<out>, which `alter` switches between an open and a
    stiff value; blocks 2 and 3 run it free. Order: block 2's C_max line (it sets the loads and settle
    times of the rest), block 1, block 2's effort sweep (its loads need block 1's C_in), block 3. -#}
{%- macro drive(wait="", arc=False) -%}
{%- if ff -%}
* the prologue: the clock's pulse stores the state and falls once the output has settled, the data and the
* clock move to the step's levels an inner wait later, the measured edge after another; Q is read at the
* edge's start (tpre)
let pw = {{ wait }}
let p1 = tfirst
let p1e = p1 + prr
let p2 = p1e + pw
let p2e = p2 + prf
let p3 = p2e + {{ inner }}
let p3e = p3 + prm
let tstart = p3e + {{ inner }}
let tpre = tstart
foreach q $inputs
  let lv = vdd * lv_{$pin}_{$q}[$k]
{%- if arc %}
  * a rising_edge step stores the level opposite to the one its edge captures
  let pv = vdd * pa_{$pin}_{$q}[$k]
{%- else %}
  let pv = lv
{%- endif %}
  alter @vs_{$q}[pwl] = [ 0 $&pv $&p3 $&pv $&p3e $&lv ]
end
let lc = vdd * lv_{$pin}_{{ clock }}[$k]
alter @vs_{{ clock }}[pwl] = [ 0 0 $&p1 0 $&p1e $&vdd $&p2 $&vdd $&p2e 0 $&p3 0 $&p3e $&lc ]
let v0 = v0_{$edge}
let v1 = v1_{$edge}
let tr = sl / frac_{$edge}
let t1 = tstart + tr
let ck = isclock_{$pin}
if ck > 0.5
  alter @vs_{$pin}[pwl] = [ 0 0 $&p1 0 $&p1e $&vdd $&p2 $&vdd $&p2e 0 $&p3 0 $&p3e $&v0 $&tstart $&v0 $&t1 $&v1 ]
else
  alter @vs_{$pin}[pwl] = [ 0 $&v0 $&tstart $&v0 $&t1 $&v1 ]
end
{%- else -%}
* side inputs at the state's levels; the pin's own ramp from v0 to v1 takes slew / frac (full swing)
foreach q $inputs
  let lv = vdd * lv_{$pin}_{$q}[$k]
  alter @vs_{$q}[pwl] = [ 0 $&lv 1 $&lv ]
end
let v0 = v0_{$edge}
let v1 = v1_{$edge}
{%- if shape %}
* study only: the FO4 stage's own edge shape as PWL pairs (time, volts), its times scaled by sl
let pw = shb_{$edge} + sl * shs_{$edge}
let tr = sl * shs_{$edge}[{{ shape.last }}]
let t1 = tstart + tr
alter @vs_{$pin}[pwl] = pw
{%- else %}
let tr = sl / frac_{$edge}
let t1 = tstart + tr
alter @vs_{$pin}[pwl] = [ 0 $&v0 $&tstart $&v0 $&t1 $&v1 ]
{%- endif %}
{%- endif %}
{%- endmacro %}
{%- macro steprule(settle) -%}
* step rule: stop = edge + settle; max step = min(ramp/{{ step_per_ramp }}, stop/{{ step_per_stop }})
let tstop = t1 + {{ settle }}
let tmax = tr/{{ step_per_ramp }}
if tmax > tstop/{{ step_per_stop }}
  let tmax = tstop/{{ step_per_stop }}
end
{%- endmacro %}
{%- macro window(prefix) -%}
* input window: the crossings of the slew thresholds, in the order the edge meets them
{%- if ff %}
* from the measured edge's start on (td): the prologue crosses the same levels before it
{%- endif %}
let wa = wa_{$edge}
let wb = wb_{$edge}
meas tran {{ prefix }}_a when v(s_{$pin})=$&wa {$edge}=1{{ after }}
meas tran {{ prefix }}_b when v(s_{$pin})=$&wb {$edge}=1{{ after }}
{%- endmacro %}
{%- macro pincap(i, j) -%}
{{ drive(settle) }}
{%- if ff %}
* the stored output stays still through a block-1 edge: the step ends an inner wait after it
{{ steprule(inner) }}
{%- else %}
{{ steprule(settle) }}
{%- endif %}
* every output loaded by ld; VOH_ at the other rail for the free run, where RH_ is open: a driven output
* stays at its level, a floating one drifts off it (v_pre below)
foreach o $outputs
{%- if three_state %}
  * an output off before the edge sits on the keeper at its level before the edge
  let pr = pre_{$pin}_{$o}_{$edge}[$k]
  let zoff = hz_{$pin}_{$o}_{$edge}[$k]
  let vh = vdd * (1 - pr)
  if zoff
    let vh = vdd * pr
  end
  alter @voh_{$o}[pwl] = [ 0 $&vh 1 $&vh ]
{%- else %}
  let vh = vdd * (1 - pre_{$pin}_{$o}_{$edge}[$k])
  alter @voh_{$o}[dc] = $&vh
{%- endif %}
  alter cl_{$o} = $&ld
end
delete all
save v(s_{$pin}) i(vms_{$pin})
foreach o $outputs
  save v(so_{$o})
end
* free run: RH open, the outputs follow the pin
foreach o $outputs
{%- if three_state %}
  let zoff = hz_{$pin}_{$o}_{$edge}[$k]
  if zoff
    alter rh_{$o} = {{ r_keep }}
  else
    alter rh_{$o} = {{ r_free }}
  end
{%- else %}
  alter rh_{$o} = {{ r_free }}
{%- endif %}
end
tran $&tmax $&tstop 0 $&tmax
{{ window("w") }}
* pin charge: the pin's own ammeter over its window
meas tran q_sw integ i(vms_{$pin}) from=w_a to=w_b
* v_pre: the largest distance of an output from the pre-edge level where the held run ties it
let v_pre = 0
foreach o $outputs
  meas tran vp_{$o} find v(so_{$o}) at=$&tpre
  let dv = abs(vp_{$o} - vdd * pre_{$pin}_{$o}_{$edge}[$k])
  if dv > v_pre
    let v_pre = dv
  end
end
{%- if three_state %}
* swing: the outputs' largest peak-to-peak excursion over the free run
let swing = 0
foreach o $outputs
  meas tran zhi_{$o} max v(so_{$o})
  meas tran zlo_{$o} min v(so_{$o})
  let zpp = zhi_{$o} - zlo_{$o}
  if zpp > swing
    let swing = zpp
  end
end
set r_sw = "w_a=$&w_a w_b=$&w_b q_sw=$&q_sw v_pre=$&v_pre swing=$&swing"
{%- else %}
set r_sw = "w_a=$&w_a w_b=$&w_b q_sw=$&q_sw v_pre=$&v_pre"
{%- endif %}
set qsw = "$&q_sw"
destroy all
* held run: RH stiff, the outputs stay at their pre-edge level through VOH_
foreach o $outputs
  let vh = vdd * pre_{$pin}_{$o}_{$edge}[$k]
{%- if three_state %}
  alter @voh_{$o}[pwl] = [ 0 $&vh 1 $&vh ]
{%- else %}
  alter @voh_{$o}[dc] = $&vh
{%- endif %}
  alter rh_{$o} = {{ r_held }}
end
tran $&tmax $&tstop 0 $&tmax
{{ window("wh") }}
meas tran q_hold integ i(vms_{$pin}) from=wh_a to=wh_b
echo "RESULT block=1 pin=$pin edge=$edge state=$k i={{ i }} j={{ j }} sl=$&sl ld=$&ld $r_sw wh_a=$&wh_a wh_b=$&wh_b q_hold=$&q_hold"
destroy all
{%- endmacro %}
{%- macro arcstep(settle, block, i, j, wait) -%}
{{ drive(wait, True) }}
{{ steprule(settle) }}
* only the arc's output is loaded; every RH open (block 1's held run leaves them stiff)
foreach o $outputs
  alter rh_{$o} = {{ r_free }}
  alter cl_{$o} = 1e-18
end
alter cl_{$out} = $&ld
{%- if three_state %}
* an enable step: the output starts off, on the keeper at the rail opposite to its driven level
if kind > 0.5
  let vh = vdd * (1 - oup)
  alter @voh_{$out}[pwl] = [ 0 $&vh 1 $&vh ]
  alter rh_{$out} = {{ r_keep }}
end
{%- endif %}
delete all
save v(s_{$pin}) v(so_{$out})
tran $&tmax $&tstop 0 $&tmax
{{ window("w") }}
* delay and transition by the header's thresholds, in the order each edge meets them; v_end: settled
let vi = vin_{$edge}
let vo = vout_{$oedge}
let oa = wa_{$oedge}
let ob = wb_{$oedge}
meas tran t_in when v(s_{$pin})=$&vi {$edge}=1{{ after }}
meas tran t_out when v(so_{$out})=$&vo {$oedge}=1{{ after }}
meas tran o_a when v(so_{$out})=$&oa {$oedge}=1{{ after }}
meas tran o_b when v(so_{$out})=$&ob {$oedge}=1{{ after }}
let t_end = tstop - 2*tmax
meas tran v_end find v(so_{$out}) at=$&t_end
{%- if ff %}
* q0: the stored output's level at the edge's start
meas tran q0 find v(so_{$out}) at=$&tpre
echo "RESULT block={{ block }} pin=$pin out=$out edge=$edge state=$k i={{ i }} j={{ j }} sl=$&sl ld=$&ld w_a=$&w_a w_b=$&w_b t_in=$&t_in t_out=$&t_out o_a=$&o_a o_b=$&o_b v_end=$&v_end q0=$&q0"
{%- else %}
echo "RESULT block={{ block }} pin=$pin out=$out edge=$edge state=$k i={{ i }} j={{ j }} sl=$&sl ld=$&ld w_a=$&w_a w_b=$&w_b t_in=$&t_in t_out=$&t_out o_a=$&o_a o_b=$&o_b v_end=$&v_end"
{%- endif %}
{%- endmacro %}
{%- macro arcloop(upto=0) -%}
foreach n {{ range(1, arcs|length + 1)|join(" ") }}
  set pin = $arc_pin[$n]
  set out = $arc_out[$n]
  let neg = $arc_neg[$n]
{%- if three_state or ff %}
  let kind = $arc_kind[$n]
  foreach k {{ states|join(" ") }}
    foreach edge rise fall
      * the edges each state times, of the arc kinds up to {{ upto }} (0 combinational, 1 enable, 2 disable)
      let on = arcon_{$n}_{$edge}[$k] * (kind lt {{ upto + 0.5 }})
      if on
        let oup = arcup_{$n}_{$edge}[$k]
        if oup > 0.5
          set oedge = rise
        else
          set oedge = fall
        end
{%- else %}
  foreach k {{ states|join(" ") }}
    let on = arcst_{$n}[$k]
    if on
      foreach edge rise fall
        * the output's edge: the input's for positive_unate, the other one for negative_unate
        let oup = up_{$edge} + neg - 2*neg*up_{$edge}
        if oup > 0.5
          set oedge = rise
        else
          set oedge = fall
        end
{%- endif %}
{%- endmacro %}
{%- macro disablestep(settle, i, j) -%}
{{ drive(settle) }}
{{ steprule(settle) }}
* the released output moves with the pull's time constant on the load and the output's own capacitance, and
* passes the far slew threshold within two of them
let tstop = tstop + 2 * {{ pull }} * (ld + 3 * czmax)
let tmax = tr/{{ step_per_ramp }}
if tmax > tstop/{{ step_per_stop }}
  let tmax = tstop/{{ step_per_stop }}
end
foreach o $outputs
  alter rh_{$o} = {{ r_free }}
  alter cl_{$o} = 1e-18
end
alter cl_{$out} = $&ld
* the pull toward the rail the output moves to; z0: the output's level before the edge
let vh = vdd * oup
alter @voh_{$out}[pwl] = [ 0 $&vh 1 $&vh ]
alter rh_{$out} = {{ pull }}
delete all
save v(s_{$pin}) v(so_{$out})
tran $&tmax $&tstop 0 $&tmax
{{ window("w") }}
let vi = vin_{$edge}
meas tran t_in when v(s_{$pin})=$&vi {$edge}=1
meas tran z0 find v(so_{$out}) at=$&tpre
let zt = z0 + (2*oup - 1) * {{ move }} * vdd
meas tran t_mv when v(so_{$out})=$&zt {$oedge}=1
* the released output's transition under the pull, by the slew thresholds
let oa = wa_{$oedge}
let ob = wb_{$oedge}
meas tran o_a when v(so_{$out})=$&oa {$oedge}=1
meas tran o_b when v(so_{$out})=$&ob {$oedge}=1
echo "RESULT block=3z pin=$pin out=$out edge=$edge state=$k i={{ i }} j={{ j }} sl=$&sl ld=$&ld w_a=$&w_a w_b=$&w_b t_in=$&t_in z0=$&z0 t_mv=$&t_mv o_a=$&o_a o_b=$&o_b"
destroy all
{%- endmacro %}
{%- macro zstep(i) -%}
* the output's own ramp from VOH_ through RH_, stiff
let v0 = v0_{$edge}
let v1 = v1_{$edge}
let tr = sl / frac_{$edge}
let t1 = tstart + tr
alter @voh_{$o}[pwl] = [ 0 $&v0 $&tstart $&v0 $&t1 $&v1 ]
* step rule with nothing to settle: the window closes inside the ramp
let tstop = t1 + {{ margin }}
let tmax = tr/{{ step_per_ramp }}
if tmax > tstop/{{ step_per_stop }}
  let tmax = tstop/{{ step_per_stop }}
end
delete all
save v(so_{$o}) i(voh_{$o})
tran $&tmax $&tstop 0 $&tmax
let wa = wa_{$edge}
let wb = wb_{$edge}
meas tran w_a when v(so_{$o})=$&wa {$edge}=1
meas tran w_b when v(so_{$o})=$&wb {$edge}=1
* the charge into the output: a source's current counts positive into its + node
meas tran q_src integ i(voh_{$o}) from=w_a to=w_b
let q = -q_src
let cz = abs(q) / (frac_{$edge} * vdd)
if cz > czmax
  let czmax = cz
end
echo "RESULT block=4 pin=$o edge=$edge state=$k i={{ i }} j=nom sl=$&sl w_a=$&w_a w_b=$&w_b q=$&q"
destroy all
{%- endmacro %}
* yocin session: {{ cell.name }} at {{ corner.name }} ({{ corner.process }}, {{ corner.vdd }} V, {{ corner.temp }} C)
* generated by {{ "yocin bench from decks/session.sp.j2, plan bench" if bench else "yocin characterize from decks/session.sp.j2" }}; run by hand: ngspice -b session.sp
{%- if line is not none %}
* pin group {{ group_label }}: blocks 1 to 3 of its pins, C_max from the cell's line job
{%- elif not group %}
* the cell's line job: block 2's C_max line alone, for its pin groups' sessions
{%- endif %}
.lib "{{ models }}" {{ corner.process }}
{%- for inc in includes %}
.include "{{ inc }}"
{%- endfor %}
.temp {{ corner.temp }}
.options method={{ method }} reltol={{ reltol }}

* supplies
VPWR vpwr 0 {{ corner.vdd }}
VGND vgnd 0 0

* the one instance under test, X_sw: each input has its own source VS_ and ammeter VMS_; each output
* its load CL_ and, through RH_, a source VOH_ at its pre-edge level (held when RH_ is stiff)
{%- for p in cell.inputs %}
VS_{{ p }} ss_{{ p }} 0 pwl(0 0 1 0)
VMS_{{ p }} ss_{{ p }} s_{{ p }} 0
{%- endfor %}
{{ dut_inst }}
{%- for o in cell.outputs %}
CL_{{ o }} so_{{ o }} 0 1f
RH_{{ o }} so_{{ o }} ho_{{ o }} {{ r_free }}
{%- if three_state %}
VOH_{{ o }} ho_{{ o }} 0 pwl(0 0 1 0)
{%- else %}
VOH_{{ o }} ho_{{ o }} 0 0
{%- endif %}
{%- endfor %}

.control
set num_threads=1
option method={{ method }} reltol={{ reltol }}
rusage netloadtime netparsetime

* the corner's nominal point, from its nominal job (fingerprint {{ nominal.fingerprint[:12] }})
set slew_nom_rise = {{ "%.6e" % nominal.slew_nom_rise }}
set slew_nom_fall = {{ "%.6e" % nominal.slew_nom_fall }}
set load_nom = {{ "%.6e" % nominal.load_nom }}
let slnom_rise = $slew_nom_rise
let slnom_fall = $slew_nom_fall

let vdd = {{ vdd }}
let tstart = {{ "%.4e" % t_start }}
* outputs are read before the edge at tpre (v_pre of block 1)
let tpre = tstart / 2
{%- if ff %}
* the prologue (each step sets tstart and tpre): it starts at tfirst, its ramps are the nominal slews', full
* swing, and its moves to the step's levels take the longer one
let tfirst = tstart
let prr = {{ "%.6e" % nominal.slew_nom_rise }} / {{ edges[0].frac }}
let prf = {{ "%.6e" % nominal.slew_nom_fall }} / {{ edges[1].frac }}
let prm = prr
if prf > prr
  let prm = prf
end
{%- endif %}
set inputs = ( {{ pins|join(" ") }} )
{%- if group %}
* the pins this session measures (block 1) and whose arcs it runs (blocks 2 and 3)
set group = ( {{ group|join(" ") }} )
{%- endif %}
set outputs = ( {{ outs|join(" ") }} )

* edges (the header's thresholds): levels, share of the swing between the slew thresholds, the slew
* window in the order the edge meets it, the input and output thresholds
{%- for e in edges %}
let up_{{ e.name }} = {{ e.up }}
let v0_{{ e.name }} = {{ e.v0 }}
let v1_{{ e.name }} = {{ e.v1 }}
let frac_{{ e.name }} = {{ e.frac }}
let wa_{{ e.name }} = {{ e.wa }}
let wb_{{ e.name }} = {{ e.wb }}
let vin_{{ e.name }} = {{ e.vin }}
let vout_{{ e.name }} = {{ e.vout }}
{%- endfor %}
{%- if shape %}
* study only: the FO4 edge shape as PWL pairs shb + sl * shs: shb holds the levels and the start times
* (0, then tstart), shs the times from the start per slew-threshold time
{%- for e in edges %}
compose shb_{{ e.name }} values {{ shape[e.name].base|join(" ") }}
compose shs_{{ e.name }} values {{ shape[e.name].scale|join(" ") }}
{%- endfor %}
{%- endif %}

* side states of each pin: lv_<pin>_<input>[k] is that input's level in state k (a binary count over
* the other inputs in port order; the pin's own entry is 0, its ramp replaces it); pre_<pin>_<out>_<edge>[k]
* is the output's level before the edge; tab_<pin>[k] = 1 where state k sensitises an output (C_in, the table).
* A list of one value gets a spare 0 after it: ngspice refuses to index a vector of length one.
{%- for p in pins %}
{%- for q in pins %}
compose lv_{{ p }}_{{ q }} values {{ lv[p][q]|vec }}
{%- endfor %}
{%- for o in outs %}
{%- for e in edges %}
compose pre_{{ p }}_{{ o }}_{{ e.name }} values {{ pre[p][o][e.name]|vec }}
{%- endfor %}
{%- endfor %}
compose tab_{{ p }} values {{ tab[p]|vec }}
{%- if three_state %}
{%- for o in outs %}
{%- for e in edges %}
compose hz_{{ p }}_{{ o }}_{{ e.name }} values {{ hz[p][o][e.name]|vec }}
{%- endfor %}
{%- endfor %}
{%- endif %}
{%- if quiet %}
compose nom_{{ p }} values {{ nom[p]|vec }}
{%- endif %}
{%- endfor %}
{%- if quiet %}
* nom_<pin>[k] = 1 where block 1 measures state k at the nominal point: a quiet pin only in its listed states
{%- endif %}
{%- if ff %}
* isclock_<pin> = 1 for the clock; pa_{{ clock }}_<input>[k] is the input's level through the prologue of a
* rising_edge step in state k, whose next state is the level opposite to the one the edge captures
{%- for p in pins %}
let isclock_{{ p }} = {{ 1 if p == clock else 0 }}
{%- endfor %}
{%- for q in pins %}
compose pa_{{ clock }}_{{ q }} values {{ pa[q]|vec }}
{%- endfor %}
{%- endif %}
{%- if three_state %}
* hz_<pin>_<out>_<edge>[k] = 1 where the output is off before the edge: pre_ is then its level on the keeper,
* the rail opposite to its driven level where the edge turns it on
{%- endif %}

* timing arcs: related pin, output, negative_unate (1) or positive_unate (0), sensitising states
set arc_pin = ( {{ arcs|map(attribute="pin")|join(" ") }} )
set arc_out = ( {{ arcs|map(attribute="out")|join(" ") }} )
set arc_neg = ( {{ arcs|map(attribute="neg")|join(" ") }} )
{%- for a in arcs %}
compose arcst_{{ loop.index }} values {{ a.states|vec }}
{%- endfor %}
{%- if three_state or ff %}
{%- if ff %}
* arc kinds (0 combinational or rising_edge, 1 three_state_enable, 2 three_state_disable); arcon_<n>_<edge>[k] = 1
* where the arc times that input edge in state k, arcup_<n>_<edge>[k] = 1 where its output then rises
{%- else %}
* arc kinds (0 combinational, 1 three_state_enable, 2 three_state_disable); arcon_<n>_<edge>[k] = 1 where the
* arc times that input edge in state k, arcup_<n>_<edge>[k] = 1 where its output then rises
{%- endif %}
set arc_kind = ( {{ arcs|map(attribute="kind")|join(" ") }} )
{%- for a in arcs %}
{%- set n = loop.index %}
{%- for e in edges %}
compose arcon_{{ n }}_{{ e.name }} values {{ a.on[e.name]|vec }}
compose arcup_{{ n }}_{{ e.name }} values {{ a.up[e.name]|vec }}
{%- endfor %}
{%- endfor %}
{%- endif %}
{%- if three_state %}
* block 4's largest capacitance, which lengthens the three_state_disable steps
let czmax = 0
{%- for o in zouts %}
* zlv_{{ o }}_<input>[k]: that input's level in the k-th input state that turns {{ o }} off (block 4)
{%- for q in pins %}
compose zlv_{{ o }}_{{ q }} values {{ zlv[o][q]|vec }}
{%- endfor %}
{%- endfor %}
{%- endif %}

* grids: slews (s) of the capacitance tables and of the NLDM tables (geometric, the NLDM index with the
* middle of its last interval too); loads are geometric from lmin to C_max, which block 2 finds
compose capslew values {{ cap_slews|join(" ") }}
compose nldmslew values {{ nldm_slews|join(" ") }}
compose lineload values {{ line_loads|join(" ") }}
let lmin = {{ lmin }}
* block 2 effort sweep: electrical efforts h; its loads are h x C_in, C_in = the pin's capacitance (mean
* over both edges and the sensitising states at the nominal point, Liberty's capacitance), summed in block 1;
* its input slews per edge at each h are the stage slews of inv_1 chains whose stages drive h inputs
compose effh values {{ effort_h|join(" ") }}
{%- for e in edges %}
compose effslew_{{ e.name }} values {{ effort_slew[e.name]|join(" ") }}
{%- endfor %}
{%- for p in group %}
let cin_{{ p }} = 0
let nin_{{ p }} = 0
{%- endfor %}


* side-state levels: every output in every side state of each pin, the pin at its level before each edge,
* against the function (want); a level more than {{ rail }} of vdd off it stops the session here
let lvbad = 0
foreach pin {{ (group or pins)|join(" ") }}
  foreach k {{ states|join(" ") }}
    foreach q $inputs
      let lv = vdd * lv_{$pin}_{$q}[$k]
      alter @vs_{$q}[pwl] = [ 0 $&lv 1 $&lv ]
    end
    foreach edge rise fall
      let v0 = v0_{$edge}
      let pl = 1 - up_{$edge}
      alter @vs_{$pin}[pwl] = [ 0 $&v0 1 $&v0 ]
      op
      foreach o $outputs
        let vo = v(so_{$o})
        let want = pre_{$pin}_{$o}_{$edge}[$k]
        echo "RESULT block=lv pin=$pin state=$k level=$&pl out=$o want=$&want v=$&vo"
{%- if three_state %}
        * an output off here has no level to check
        let zoff = hz_{$pin}_{$o}_{$edge}[$k]
        if abs(vo - vdd * want) > {{ rail }} * vdd
          if zoff < 0.5
            let lvbad = 1
          end
        end
{%- elif ff %}
        * a stored output settles either way here: each step stores its level first and reads it
{%- else %}
        if abs(vo - vdd * want) > {{ rail }} * vdd
          let lvbad = 1
        end
{%- endif %}
      end
      destroy all
    end
  end
end
if lvbad > 0
  echo "RESULT end"
  quit
end
{%- if line is none %}

* block 2 line: output transition = a + b load and delay = da + db load at the smallest slew, from two loads,
* per arc, sensitising state and edge; C_max is the least load at which the transition reaches
* default_max_transition. The largest of each set the settle time of blocks 1 to 3: a cell
* with inner stages (fa_1) starts its output edge only after their delay
let cmax = 1
let tra = 0
let trb = 0
let tda = 0
let tdb = 0
{{ arcloop(1) }}
        foreach j 0 1
          let sl = {{ smallest }}
          let ld = lineload[$j]
          {{ arcstep(line_stop, 2, 0, "$j", line_wait)|indent(10) }}
          let ot = o_b - o_a
          set ot{$j} = "$&ot"
          let dt = t_out - t_in
          set dt{$j} = "$&dt"
          destroy all
        end
        let lb = ($ot1 - $ot0) / (lineload[1] - lineload[0])
        let la = $ot0 - lb * lineload[0]
        let lc = ({{ max_transition }} - la) / lb
        let ldb = ($dt1 - $dt0) / (lineload[1] - lineload[0])
        let lda = $dt0 - ldb * lineload[0]
        echo "RESULT block=2l pin=$pin out=$out edge=$edge state=$k a=$&la b=$&lb da=$&lda db=$&ldb cmax=$&lc"
        if lc < cmax
          let cmax = lc
        end
        if la > tra
          let tra = la
        end
        if lb > trb
          let trb = lb
        end
        if lda > tda
          let tda = lda
        end
        if ldb > tdb
          let tdb = ldb
        end
      end
    end
  end
end
echo "RESULT block=cmax cmax=$&cmax tra=$&tra trb=$&trb tda=$&tda tdb=$&tdb"
* the same five at 17 digits (echo's $& gives 6), which a pin group's session takes over exactly
set numdgt=17
print cmax tra trb tda tdb
{%- else %}

* block 2 line, from the cell's line job (fingerprint {{ line.fingerprint[:12] }}): C_max, tra, trb, tda, tdb exactly,
* each as an integer times a power of two (ngspice reads a 17-digit decimal a few units of the last place off)
let cmax = {{ line.cmax }}
let tra = {{ line.tra }}
let trb = {{ line.trb }}
let tda = {{ line.tda }}
let tdb = {{ line.tdb }}
{%- endif %}
{%- if group %}

* block 1: pin capacitance, every pin, edge and side state at the nominal point (slew_nom of the edge,
* load_nom); the table C(slew, load) in the sensitising state of the largest C there (architecture 5.6)
{%- if bench %}
* plan bench: the sensitising states only, and of the table its slow-light point (i = {{ table_i|join(" ") }}, j = {{ table_j|join(" ") }})
{%- endif %}
foreach pin $group
  foreach edge rise fall
    let cbig = 0
    let kbig = -1
    foreach k {{ states|join(" ") }}
{%- if bench %}
     let ontab = tab_{$pin}[$k]
     if ontab
{%- elif quiet %}
     let ontab = nom_{$pin}[$k]
     if ontab
{%- endif %}
      let sl = slnom_{$edge}
      let ld = $load_nom
      {{ pincap("nom", "nom")|indent(6) }}
      let on = tab_{$pin}[$k]
      if on
        * C_in of block 2: the free run's charge over the edge's swing between the slew thresholds
        let cq = abs($qsw)
        let cin_{$pin} = cin_{$pin} + cq / (frac_{$edge} * vdd)
        let nin_{$pin} = nin_{$pin} + 1
        * the largest C: the largest charge (one edge, one swing); a tie keeps the first state
        if cq > cbig
          let cbig = cq
          let kbig = $k
        end
      end
{%- if bench or quiet %}
     end
{%- endif %}
    end
    set k = "$&kbig"
    foreach i {{ table_i|join(" ") }}
      foreach j {{ table_j|join(" ") }}
        let sl = capslew[$i]
        let ld = lmin * (cmax / lmin)^($j / {{ cap_points - 1 }})
        {{ pincap("$i", "$j")|indent(8) }}
      end
    end
  end
end

{%- if zouts %}

* block 4: each three-state output's own capacitance with the driver off, in every input state that turns it
* off: a ramp on the output at the nominal slew{{ "" if bench else " and over the capacitance tables' slews" }}, every load off
set zouts = ( {{ zouts|join(" ") }} )
foreach o $zouts
  foreach p $outputs
    alter rh_{$p} = {{ r_free }}
    alter cl_{$p} = 1e-18
  end
  alter rh_{$o} = {{ r_held }}
  foreach edge rise fall
    foreach k {{ zstates|join(" ") }}
      foreach q $inputs
        let lv = vdd * zlv_{$o}_{$q}[$k]
        alter @vs_{$q}[pwl] = [ 0 $&lv 1 $&lv ]
      end
      let sl = slnom_{$edge}
      {{ zstep("nom")|indent(6) }}
{%- if not bench %}
      foreach i {{ range(cap_points)|join(" ") }}
        let sl = capslew[$i]
        {{ zstep("$i")|indent(8) }}
      end
{%- endif %}
    end
  end
end
{%- endif %}

* block 2 effort sweep: every arc, sensitising state and edge, loads h x C_in of the arc's related pin, the
* input at the FO-h stage slew of its edge; yocin effort fits d(h) = a + b h and takes the slowest state
{{ arcloop(0) }}
        foreach j {{ range(effort_h|length)|join(" ") }}
          let sl = effslew_{$edge}[$j]
          let ld = effh[$j] * cin_{$pin} / nin_{$pin}
          {{ arcstep(settle, 2, "nom", "$j", settle)|indent(10) }}
          destroy all
        end
      end
    end
  end
end

{%- if not bench %}

{%- if ff %}

* block 3: NLDM, every arc at the nominal point in each sensitising state, then on the grid in the slowest state
* there for each output edge; the one table per output edge is a rising_edge arc's, whose states differ only in
* data levels that the closed master latch ignores
foreach n {{ range(1, arcs|length + 1)|join(" ") }}
  set pin = $arc_pin[$n]
  set out = $arc_out[$n]
  foreach edge rise fall
    let krise = -1
    let kfall = -1
    let drise = 0
    let dfall = 0
    foreach k {{ states|join(" ") }}
      let on = arcon_{$n}_{$edge}[$k]
      if on
        let oup = arcup_{$n}_{$edge}[$k]
        if oup > 0.5
          set oedge = rise
        else
          set oedge = fall
        end
        let sl = slnom_{$edge}
        let ld = $load_nom
        {{ arcstep(settle, 3, "nom", "nom", settle)|indent(8) }}
        * the slowest state for each output edge: the largest delay, the first state on a tie
        let dd = t_out - t_in
        if oup > 0.5
          if dd > drise
            let drise = dd
            let krise = $k
          end
        else
          if dd > dfall
            let dfall = dd
            let kfall = $k
          end
        end
        destroy all
      end
    end
    foreach oe 1 0
      let oup = $oe
      if oup > 0.5
        set oedge = rise
        set k = "$&krise"
      else
        set oedge = fall
        set k = "$&kfall"
      end
      let kp = $k
      if kp > -0.5
        foreach i {{ range(nldm_slews|length)|join(" ") }}
          foreach j {{ range(nldm_points)|join(" ") }}
            let sl = nldmslew[$i]
            let ld = lmin * (cmax / lmin)^($j / {{ nldm_points - 1 }})
            {{ arcstep(settle, 3, "$i", "$j", settle)|indent(12) }}
            destroy all
          end
        end
      end
    end
  end
end
{%- else %}

* block 3: NLDM, every arc, sensitising state and edge, at the nominal point and on the grid
{{ arcloop(2) }}
        let sl = slnom_{$edge}
        let ld = $load_nom
{%- if three_state %}
        if kind > 1.5
          {{ disablestep(settle, "nom", "nom")|indent(10) }}
        else
          {{ arcstep(settle, 3, "nom", "nom", settle)|indent(10) }}
          destroy all
        end
{%- else %}
        {{ arcstep(settle, 3, "nom", "nom", settle)|indent(8) }}
        destroy all
{%- endif %}
        foreach i {{ range(nldm_slews|length)|join(" ") }}
          foreach j {{ range(nldm_points)|join(" ") }}
            let sl = nldmslew[$i]
            let ld = lmin * (cmax / lmin)^($j / {{ nldm_points - 1 }})
{%- if three_state %}
            if kind > 1.5
              {{ disablestep(settle, "$i", "$j")|indent(14) }}
            else
              {{ arcstep(settle, 3, "$i", "$j", settle)|indent(14) }}
              destroy all
            end
{%- else %}
            {{ arcstep(settle, 3, "$i", "$j", settle)|indent(12) }}
            destroy all
{%- endif %}
          end
        end
      end
    end
  end
end
{%- endif %}
{%- endif %}
{%- endif %}
rusage trantime
echo "RESULT end"
quit
.endc
.end
