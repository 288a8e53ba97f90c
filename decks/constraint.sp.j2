{#- yocin constraint search of one pin of a cell with an ff group. Rendered by yocin.constraint; the rendered deck
    is plain ngspice, run by hand from its run folder with `ngspice -b constraint-<pin>.sp`.
    A data pin: setup and hold against the clock's rising edge, the pin rising and falling, on the grid of clock
    (i) and pin (j) transitions, in each of its side states (k). The clock: the shortest high (edge rise) and
    low (edge fall) pulse at each clock transition, with Q moving to each level (k).
    Each point is a bisection from a bracket, at most `steps` halvings, run by the `search` macro. The product
    deck and the tests' closed-form deck (`curve`) share that macro and differ only in the trial body.
    Macros are written from column 0; each call site indents them. -#}
{%- macro search(keys) -%}
* search: the bracket's ends first, then halvings; the passing end of the last bracket is written. A seeded point
* tries the seed's ends first. A seed's end that does not hold becomes the bracket's other end, and the full
* bracket's end is tried in its place.
{%- if curve %}
* closed-form curve (tests): it passes on the relaxed side of a threshold at share `at` of the bracket from
* its tight end, moved by `shift` of it a state
let threshold = tight + ({{ curve.at }} + {{ curve.shift }} * $k) * (relaxed - tight)
let toward = 1
if relaxed < tight
  let toward = -1
end
{%- if curve.reverse %}
let swap = relaxed
let relaxed = tight
let tight = swap
let toward = -toward
{%- endif %}
{%- endif %}
let x_pass = relaxed
let x_fail = tight
let try_pass = relaxed
let try_fail = tight
let full_pass = 1
let full_fail = 1
if seeded > 0.5
  let try_pass = seed_pass
  let try_fail = seed_fail
  let full_pass = 0
  let full_fail = 0

  * keep the seed inside the full bracket
  if (try_pass - relaxed) * (relaxed - tight) >= 0
    let try_pass = relaxed
    let full_pass = 1
  end
  if (try_pass - tight) * (relaxed - tight) <= 0
    let try_pass = tight
  end
  if (try_fail - tight) * (relaxed - tight) <= 0
    let try_fail = tight
    let full_fail = 1
  end
  if (try_fail - relaxed) * (relaxed - tight) >= 0
    let try_fail = relaxed
  end
end
let known_fail = 0
let n = -2
let bad = 0
let width = 1
while (n < {{ steps }}) & (bad < 0.5) & (width > resolution)
  if n < -1.5
    let x = try_pass
  else
    if n < -0.5
      let x = try_fail
    else
      let x = (x_pass + x_fail) / 2
    end
  end
{%- if curve %}

  * the curve: clock-to-Q 10 % long at the threshold, no capture a scale beyond it
  let dist = (x - threshold) * toward / {{ curve.scale }}
  let q_pre = vdd * (1 - captured)
{%- if curve.stored_wrong %}
  let q_pre = vdd * captured
{%- endif %}
  let q_end = q_pre
  let cq = -1
  if dist > -1
    let q_end = vdd * captured
    let cq = reference * (1 + (push - 1) * exp(-dist))
  end
{%- else %}

{{ caller()|indent(2, first=True) }}
{%- endif %}

  * judge: Q at its stored level before the edge, at the captured level at the end, clock-to-Q within push
  let ok = 0
  let stored_bad = 0
  if abs(q_pre - vdd * (1 - captured)) > rail
    let stored_bad = 1
  end
  if (abs(q_end - vdd * captured) <= rail) & (cq > 0) & (cq <= push * reference)
    let ok = 1
  end
  echo "SEARCH {{ keys }} n=$&n x=$&x q_pre=$&q_pre q_end=$&q_end cq=$&cq ok=$&ok"

  * narrow the bracket, or stop where the full bracket's ends do not hold
  if stored_bad > 0.5
    let bad = 3
  else
    if n < -1.5
      if ok > 0.5
        let x_pass = x
        let n = n + 1 + known_fail
      else
        if full_pass > 0.5
          let bad = 1
        else
          let x_fail = x
          let known_fail = 1
          let try_pass = relaxed
          let full_pass = 1
        end
      end
    else
      if n < -0.5
        if ok < 0.5
          let x_fail = x
          let n = n + 1
        else
          if full_fail > 0.5
            let bad = 2
          else
            let x_pass = x
            let try_fail = tight
            let full_fail = 1
          end
        end
      else
        if ok > 0.5
          let x_pass = x
        else
          let x_fail = x
        end
        let n = n + 1
      end
    end
  end

  * stop once the bracket is as narrow as the point needs, by count at the latest
  if n > -0.5
    let width = abs(x_pass - x_fail)
    let resolution = resolution_abs
    if resolution_rel * abs(x_pass) > resolution
      let resolution = resolution_rel * abs(x_pass)
    end
  end
end

* print the point, or why it failed
if bad < 0.5
  echo "RESULT block=c {{ keys }} value=$&x_pass pass=$&x_pass fail=$&x_fail steps=$&n cq_ref=$&reference"
end
if (bad > 0.5) & (bad < 1.5)
  echo "RESULT block=cfail {{ keys }} fail=relaxed x=$&x q_end=$&q_end cq=$&cq cq_ref=$&reference"
end
if (bad > 1.5) & (bad < 2.5)
  echo "RESULT block=cfail {{ keys }} fail=tight x=$&x q_end=$&q_end cq=$&cq cq_ref=$&reference"
end
if bad > 2.5
  let want = 1 - captured
  echo "RESULT block=cfail {{ keys }} fail=stored want=$&want seen=$&q_pre"
end
{%- endmacro -%}
{%- macro transient() -%}
* run, then read Q: before the measured edge, at the end, and where it last crosses toward the captured level.
* A failed measure leaves the last run's value, so each read starts off the rails.
delete all
save v(so_q)
tran $&t_max $&t_stop 0 $&t_max
let q_pre = -vdd
let q_end = -vdd
let t_read = t_stop - 2 * t_max
meas tran q_pre find v(so_q) at=$&t_pre
meas tran q_end find v(so_q) at=$&t_read
let cq = -1
if (abs(q_pre - vdd * (1 - captured)) <= rail) & (abs(q_end - vdd * captured) <= rail)
  meas tran t_q when v(so_q)=$&v_q {$q_edge}=last
  let cq = t_q - t_clock
end
destroy all
{%- endmacro -%}
{%- macro q_edge() -%}
* Q's edge and its output threshold
if captured > 0.5
  set q_edge = rise
  let v_q = vout_rise
else
  set q_edge = fall
  let v_q = vout_fall
end
{%- endmacro -%}
{%- macro seed(j) -%}
* the seed: the point's value predicted from the two points before it along the pin's axis, else along the
* clock's, each step scaled by its transition step; none where those points were not searched
let ii = $i
let jj = {{ j }}
let here = ii * n_data + jj
let seeded = 0
{%- if given %}
let predicted = given_center[here]
let half = given_half[here]
let seeded = 1
{%- else %}
let v1 = 0
let v2 = 0
let scale = 0
if jj > 1.5
  if (done[here - 1] > 0.5) & (done[here - 2] > 0.5)
    let v1 = found[here - 1]
    let v2 = found[here - 2]
    let scale = (data_slews[jj] - data_slews[jj - 1]) / (data_slews[jj - 1] - data_slews[jj - 2])
    let seeded = 1
  end
end
if (seeded < 0.5) & (ii > 1.5)
  if (done[here - n_data] > 0.5) & (done[here - 2 * n_data] > 0.5)
    let v1 = found[here - n_data]
    let v2 = found[here - 2 * n_data]
    let scale = (clock_slews[ii] - clock_slews[ii - 1]) / (clock_slews[ii - 1] - clock_slews[ii - 2])
    let seeded = 1
  end
end
let predicted = v1 + (v1 - v2) * scale
let half = seed_share * abs(v1 - v2) * scale
{%- endif %}

* the seed's ends, at least seed_floor resolutions from the predicted value on each side
let floor = resolution_abs
if resolution_rel * abs(predicted) > floor
  let floor = resolution_rel * abs(predicted)
end
if half < seed_floor * floor
  let half = seed_floor * floor
end
let toward_relaxed = 1
if relaxed < tight
  let toward_relaxed = -1
end
let seed_pass = predicted + half * toward_relaxed
let seed_fail = predicted - half * toward_relaxed
if half <= 0
  let seeded = 0
end
{%- endmacro -%}
{%- macro record() -%}
* keep the point's value for the seeds after it
if bad < 0.5
  let found[here] = x_pass
  let done[here] = 1
end
{%- endmacro -%}
{%- macro reference(line) -%}
{% if curve -%}
let cq = {{ curve.reference }} + 1e-12 * $i
{% else -%}
{{ caller() }}
{% endif -%}
let ok = 0
if cq > 0
  let ok = 1
end
let want = 1 - captured
{{ line }}
{%- endmacro -%}
* yocin constraint search: {{ cell }} pin {{ pin }} at {{ corner.name }} ({{ corner.process }}, {{ corner.vdd }} V, {{ corner.temp }} C)
* generated by yocin characterize from decks/constraint.sp.j2; run by hand: ngspice -b {{ name }}.sp
{%- if curve %}
* a closed-form curve stands in for each transient: a test of the search, not a measurement
VDUMMY dummy 0 0
RDUMMY dummy 0 1
{%- else %}
.lib "{{ models }}" {{ corner.process }}
.include "{{ include }}"
.temp {{ corner.temp }}
.options method=trap reltol={{ reltol }}

* supplies
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0

* one instance; each input a PWL source that alter rewrites, Q loaded by the corner's load_nom
{%- for q in inputs %}
VS_{{ q }} s_{{ q }} 0 pwl(0 0 1 0)
{%- endfor %}
{{ dut }}
CL_Q so_q 0 {{ load }}
{%- endif %}

.control
set num_threads=1
{%- if not curve %}
option method=trap reltol={{ reltol }}
{%- endif %}

* levels and the header's thresholds
let vdd = {{ vdd }}
let rail = {{ rail }} * vdd
let push = {{ push }}
let vin_rise = {{ vin_rise }}
let vin_fall = {{ vin_fall }}
let vout_rise = {{ vout_rise }}
let vout_fall = {{ vout_fall }}
let frac_rise = {{ frac_rise }}
let frac_fall = {{ frac_fall }}
let up_rise = 1
let up_fall = 0

* the share of each full ramp that lies before its input threshold
let before_rise = vin_rise / vdd
let before_fall = (vdd - vin_fall) / vdd

* the grid's transitions, index i for the clock and j for the pin
compose clock_slews values {{ clock_slews }}
compose data_slews values {{ data_slews }}
let n_data = {{ n_data }}

* each point's value by i * n_data + j, and whether it was searched, for the seeds
compose found values {{ zeros_grid }}
compose done values {{ zeros_grid }}
{%- if given %}
compose given_center values {{ given.center }}
compose given_half values {{ given.half }}
{%- endif %}

* the seed's half width: a share of the predicted step, at least seed_floor resolutions
let seed_share = {{ seed_share }}
let seed_floor = {{ seed_floor }}

* the prologue: the clock's pulse stores Q, the inputs move to the step's levels, the measured edges start
let ramp_rise = {{ ramp_rise }}
let ramp_fall = {{ ramp_fall }}
let p_rise = {{ prologue.rise }}
let p_fall = {{ prologue.fall }}
let p_move = {{ prologue.move }}
let p_start = {{ prologue.start }}
let p_rise_end = p_rise + ramp_rise
let p_fall_end = p_fall + ramp_fall
let wait = {{ wait }}
let inner = {{ inner }}

* bracket margin: the master latch's settle after its input's last edge
let latch = {{ latch }}

* the final bracket's width: the larger of an absolute and a relative resolution
let resolution_abs = {{ resolution_abs }}
let resolution_rel = {{ resolution_rel }}

* step rule: stop where the point's latest edge ends, plus a wait; max step stop/{{ step_per_stop }}. Every PWL
* corner is a breakpoint, so a ramp is exact at any step; at the 10 ps transition the session's ramp/20
* moved clock-to-Q by 0.04 ps and took twice as long.
let t_stop = 1
let t_max = 1

* the state of each search and transient, made here so that it outlives each transient's `destroy all`
let x = 0
let width = 0
let resolution = 0
let x_pass = 0
let x_fail = 0
let try_pass = 0
let try_fail = 0
let full_pass = 0
let full_fail = 0
let known_fail = 0
let swap = 0
let ii = 0
let jj = 0
let here = 0
let seeded = 0
let v1 = 0
let v2 = 0
let scale = 0
let predicted = 0
let half = 0
let floor = 0
let toward_relaxed = 1
let seed_pass = 0
let seed_fail = 0
let relaxed = 0
let tight = 0
let threshold = 0
let toward = 1
let dist = 0
let n = 0
let bad = 0
let ok = 0
let stored_bad = 0
let want = 0
let q_pre = 0
let q_end = 0
let cq = 0
let reference = 0
let captured = 0
let v_q = 0
let t_pre = 0
let t_read = 0
let t_clock = 0
let clock_start = 0
{%- if clock %}
{%- set pulse -%}
* data: the old levels store Q. The high pulse's data move while the clock is low, the low pulse's an inner wait
* after the clock's second rise. The pulse starts as long after the data move as the prologue's edge does.
let move_at = p_move
if high < 0.5
  let move_at = p_move + ramp_rise + inner
end
let pulse_start = move_at + p_start - p_move
foreach q {{ data_inputs|join(" ") }}
  let level = vdd * level_{$q}[$k]
  let new = vdd * level_{$q}[1 - $k]
  let move_end = move_at + ramp_fall
  if new > level
    let move_end = move_at + ramp_rise
  end
  alter @vs_{$q}[pwl] = [ 0 $&level $&move_at $&level $&move_end $&new ]
end

* the pulse from pulse_start, its crossings x apart; a triangle where its ramps meet short of the far rail
let t_pre = pulse_start
if high > 0.5
  let first = pulse_start + ramp_up * before_rise
  let second = first + x
  let t_peak = (vin_fall + slope_down * second + slope_up * pulse_start) / (slope_up + slope_down)
  let v_peak = slope_up * (t_peak - pulse_start)
  let t_clock = first
  if v_peak < vdd
    let t_end = second + vin_fall / slope_down
    alter @vs_{{ clock_name }}[pwl] = [ 0 0 $&p_rise 0 $&p_rise_end $&vdd $&p_fall $&vdd $&p_fall_end 0 $&pulse_start 0 $&t_peak $&v_peak $&t_end 0 ]
  else
    let t_flat = second - (vdd - vin_fall) / slope_down
    let t_end = t_flat + ramp_down
    let t_peak = pulse_start + ramp_up
    alter @vs_{{ clock_name }}[pwl] = [ 0 0 $&p_rise 0 $&p_rise_end $&vdd $&p_fall $&vdd $&p_fall_end 0 $&pulse_start 0 $&t_peak $&vdd $&t_flat $&vdd $&t_end 0 ]
  end
else
  let first = pulse_start + ramp_down * before_fall
  let second = first + x
  let t_peak = (vdd - vin_rise + slope_down * pulse_start + slope_up * second) / (slope_up + slope_down)
  let v_peak = vdd - slope_down * (t_peak - pulse_start)
  let t_clock = second
  let move_end = p_move + ramp_rise
  if v_peak > 0
    let t_end = second + (vdd - vin_rise) / slope_up
    alter @vs_{{ clock_name }}[pwl] = [ 0 0 $&p_rise 0 $&p_rise_end $&vdd $&p_fall $&vdd $&p_fall_end 0 $&p_move 0 $&move_end $&vdd $&pulse_start $&vdd $&t_peak $&v_peak $&t_end $&vdd ]
  else
    let t_flat = second - vin_rise / slope_up
    let t_end = t_flat + ramp_up
    let t_peak = pulse_start + ramp_down
    alter @vs_{{ clock_name }}[pwl] = [ 0 0 $&p_rise 0 $&p_rise_end $&vdd $&p_fall $&vdd $&p_fall_end 0 $&p_move 0 $&move_end $&vdd $&pulse_start $&vdd $&t_peak 0 $&t_flat 0 $&t_end $&vdd ]
  end
end

* one stop for every width up to `widest`
let t_stop = pulse_start + ramp_up + ramp_down + widest + wait
let t_max = t_stop / {{ step_per_stop }}
{{ transient() }}
{%- endset %}

* the clock's states: the data at state k's levels before, at the other state's after, Q moving to `after`
{%- for q in data_inputs %}
compose level_{{ q }} values {{ levels[q] }}
{%- endfor %}
compose after values {{ after }}
let level = 0
let new = 0
let high = 0
let ramp_up = 0
let ramp_down = 0
let slope_up = 0
let slope_down = 0
let first = 0
let second = 0
let t_peak = 0
let v_peak = 0
let t_end = 0
let t_flat = 0
let widest = 0
let move_at = 0
let move_end = 0
let pulse_start = 0

* references per pulse, state and clock transition
{%- for e in ("rise", "fall") %}
{%- for k in states %}
compose reference_{{ e }}_{{ k }} values {{ zeros }}
{%- endfor %}
{%- endfor %}

foreach edge {{ edges|join(" ") }}
  * a high pulse for the rising edge, a low one for the falling edge (`if` reads no {$edge} in a name)
  let high = up_{$edge}
  foreach k {{ states|join(" ") }}
    let captured = after[$k]
    let found = found * 0
    let done = done * 0
{{ q_edge()|indent(4, first=True) }}
    foreach i {{ points_i|join(" ") }}
      let ramp_up = clock_slews[$i] / frac_rise
      let ramp_down = clock_slews[$i] / frac_fall
      let slope_up = vdd / ramp_up
      let slope_down = vdd / ramp_down

      * brackets in the crossing-to-crossing width x. Relaxed: both ramps whole and a latch settle between
      * them; tight: a triangle that just reaches the input threshold.
      let relaxed = ramp_up * (1 - before_rise) + ramp_down * before_fall + latch
      if high < 0.5
        let relaxed = ramp_down * (1 - before_fall) + ramp_up * before_rise + latch
      end
      let tight = 0

      * reference: a pulse a wait wider than the relaxed end
      let x = relaxed + wait
      let widest = x
{%- filter indent(6) %}
{% call reference('echo "RESULT block=cref pin=' ~ pin ~ ' constraint=pulse edge=$edge state=$k i=$i cq=$&cq ok=$&ok want=$&want q_pre=$&q_pre q_end=$&q_end"') %}{{ pulse }}{% endcall %}
let reference_{$edge}_{$k}[$i] = cq
let reference = cq
{%- endfilter %}

      * the point's search
      let widest = relaxed
      if reference > 0
{%- filter indent(8) %}
{{ seed("0") }}
{% call search("pin=" ~ pin ~ " constraint=pulse edge=$edge state=$k i=$i") %}{{ pulse }}{% endcall %}
{{ record() }}
{%- endfilter %}
      end
    end
  end
end
{%- else %}

* the pin's side states: the other inputs' levels, and whether the next state follows the pin (1) or its
* inverse (0)
{%- for q in side_inputs %}
compose level_{{ q }} values {{ levels[q] }}
{%- endfor %}
compose follows values {{ follows }}
let hold_setup = 0
let hold_hold = 1
let is_hold = 0
let side = 0
let level = 0
let new = 0
let old = 0
let data = 0
let move_end = 0
let new_level = 0
let ramp_clock = 0
let ramp_data = 0
let before_data = 0
let early = 0
let late = 0
let offset = 0
let data_start = 0
let data_end = 0
let crossing = 0

* references: the data long settled, per state, Q edge and clock transition
{%- for k in states %}
compose reference_rise_{{ k }} values {{ zeros }}
compose reference_fall_{{ k }} values {{ zeros }}
{%- endfor %}

foreach k {{ states|join(" ") }}
  foreach q {{ side_inputs|join(" ") }}
    let level = vdd * level_{$q}[$k]
{%- if not curve %}
    alter @vs_{$q}[pwl] = [ 0 $&level 1 $&level ]
{%- endif %}
  end

  * reference: the pin moves to the captured level at p_move, a wait before the clock's ramp
  foreach q_rise 1 0
    let captured = $q_rise
{{ q_edge()|indent(4, first=True) }}

    * the pin's level that the next state maps to `captured`, and the other one, which stores Q
    let new = follows[$k] * captured + (1 - follows[$k]) * (1 - captured)
    let old = 1 - new
    foreach i {{ points_i|join(" ") }}
{%- filter indent(6) %}
{% call reference('echo "RESULT block=cref pin=' ~ pin ~ ' state=$k q_edge=$q_edge i=$i cq=$&cq ok=$&ok want=$&want q_pre=$&q_pre q_end=$&q_end"') -%}
let ramp_clock = clock_slews[$i] / frac_rise
let move_end = p_move + ramp_rise * new + ramp_fall * old
let level = vdd * old
let data = vdd * new
alter @vs_{{ pin }}[pwl] = [ 0 $&level $&p_move $&level $&move_end $&data ]
let clock_start = p_start
let t_pre = clock_start
let t_clock = clock_start + ramp_clock * before_rise
let crossing = clock_start + ramp_clock
alter @vs_{{ clock_name }}[pwl] = [ 0 0 $&p_rise 0 $&p_rise_end $&vdd $&p_fall $&vdd $&p_fall_end 0 $&clock_start 0 $&crossing $&vdd ]
let t_stop = crossing + wait
let t_max = t_stop / {{ step_per_stop }}
{{ transient() }}
{%- endcall %}
if captured > 0.5
  let reference_rise_{$k}[$i] = cq
else
  let reference_fall_{$k}[$i] = cq
end
{%- endfilter %}
    end
  end

  foreach constraint {{ constraints|join(" ") }}
    let is_hold = hold_{$constraint}
    * setup: the pin's crossing lies x before the clock's; hold: x after it
    let side = 2 * is_hold - 1
    foreach edge {{ edges|join(" ") }}
      * the pin's edge from `old` to `new`; Q captures the new level at setup, the old one at hold
      let new = up_{$edge}
      let old = 1 - new
      let data = new * (1 - is_hold) + old * is_hold
      let captured = follows[$k] * data + (1 - follows[$k]) * (1 - data)
      let found = found * 0
      let done = done * 0
{{ q_edge()|indent(6, first=True) }}
      foreach i {{ points_i|join(" ") }}
        if captured > 0.5
          let reference = reference_rise_{$k}[$i]
        else
          let reference = reference_fall_{$k}[$i]
        end
        foreach j {{ points_j|join(" ") }}
          let ramp_clock = clock_slews[$i] / frac_rise
          let ramp_data = data_slews[$j] / frac_{$edge}
          let before_data = before_{$edge}

          * brackets from the ramps. Setup relaxed: the pin's ramp ends a latch settle before the clock's
          * starts; tight: the pin crosses after the clock's ramp has ended, with the master closed. Hold
          * relaxed: the pin's ramp starts after the clock's has ended; tight: it ends a latch settle before the
          * clock's starts, where the new level is captured instead.
          let relaxed = ramp_data * (1 - before_data) + ramp_clock * before_rise + latch
          let tight = -ramp_clock * (1 - before_rise)
          if is_hold > 0.5
            let relaxed = ramp_clock * (1 - before_rise) + ramp_data * before_data
            let tight = -(ramp_clock * before_rise + ramp_data * (1 - before_data) + latch)
          end

          * the clock's ramp starts at p_start, or later where a bracket end's data ramp would start before it;
          * one stop for the point, where its latest edge ends
          let early = side * relaxed
          let late = side * tight
          if late < early
            let early = side * tight
            let late = side * relaxed
          end
          let offset = ramp_clock * before_rise + early - ramp_data * before_data
          let clock_start = p_start
          if offset < 0
            let clock_start = p_start - offset
          end
          let t_clock = clock_start + ramp_clock * before_rise
          let crossing = clock_start + ramp_clock
          let t_stop = t_clock + late - ramp_data * before_data + ramp_data
          if t_stop < crossing
            let t_stop = crossing
          end
          let t_stop = t_stop + wait
          let t_max = t_stop / {{ step_per_stop }}
          let t_pre = clock_start

          * the point's search
          if reference > 0
{%- filter indent(12) %}
{{ seed("$j") }}
{% call search("pin=" ~ pin ~ " constraint=$constraint edge=$edge state=$k i=$i j=$j") -%}
* the pin: stored by the prologue at `new` for hold (`old` for setup), at `old` from p_move, then its edge
let level = vdd * (new * is_hold + old * (1 - is_hold))
let data = vdd * old
let move_end = p_move + ramp_rise * old + ramp_fall * new
let data_start = t_clock + side * x - ramp_data * before_data
let data_end = data_start + ramp_data
let new_level = vdd * new
alter @vs_{{ pin }}[pwl] = [ 0 $&level $&p_move $&level $&move_end $&data $&data_start $&data $&data_end $&new_level ]
alter @vs_{{ clock_name }}[pwl] = [ 0 0 $&p_rise 0 $&p_rise_end $&vdd $&p_fall $&vdd $&p_fall_end 0 $&clock_start 0 $&crossing $&vdd ]
{{ transient() }}
{%- endcall %}
{{ record() }}
{%- endfilter %}
          end
        end
      end
    end
  end
end
{%- endif %}
echo "RESULT end"
quit
.endc
.end
