* Constraint check: {{ cell }} at {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C)
* D's setup and hold against CLK at one grid point, Q on a load of {{ load }}.
* A plain deck of its own, rendered from benches/constraint.sp.j2 by yocin constraintcheck; it shares no code with
* the characterisation session or the constraint search. Run by hand from its folder: ngspice -b {{ deck }}
*
* Each run first stores the level opposite to the one Q must capture: CLK rises at {{ at.rise }} and falls at
* {{ at.fall }} with D at the stored level. D moves to its level before the edge at {{ at.move }}, and CLK's measured
* edge rises at the run's clock_start. D's own edge, where the run has one, crosses its threshold `offset` after
* CLK's: a setup run puts it the setup value before CLK, a hold run the hold value after (either may be
* negative). A reference run has no D edge, since D moved to the captured level at {{ at.move }}.
*
* q_pre is Q at clock_start, q_end Q at the run's last time point, offset D's crossing of its input threshold
* less CLK's. clock_to_q is Q's crossing of its output threshold toward the captured level less CLK's, none
* where Q does not end past that threshold.
*
{% for r in runs -%}
* {{ "%-20s"|format(r.name) }} {{ r.comment }}
{% endfor %}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.include "{{ netlist }}"

* supplies
{% for s in supplies -%}
V{{ s.node }} {{ s.node }} 0 {{ s.level }}
{% endfor %}
* the cell, its ports in the netlist's order
X1 {{ nodes | join(" ") }} {{ cell }}

* inputs: SCD and SCE held low, CLK and D piecewise linear (each run sets them)
VSCD scd 0 dc 0
VSCE sce 0 dc 0
VCLK clk 0 pwl(0 0 1n 0)
VD d 0 pwl(0 0 1n 0)

* output load
CL q 0 {{ load }}

.control
set num_threads=1
option method=trap reltol=1e-4

* list each run's row: levels as a share of vdd, times in s
*   0 stored  1 before  2 after  3 captured  4 data_edge  5 move_end  6 data_start  7 data_end
*   8 clock_start  9 clock_end  10 stop  11 max_step
{% for r in runs -%}
compose {{ r.name }} values {{ r.row | join(" ") }}
{% endfor %}
* keep the pins only
save v(clk) v(d) v(q)
foreach run {{ runs | map(attribute="name") | join(" ") }}
  * shape D and CLK
  let row = {$run}
  let p = row[0] * {{ vdd }}
  let a = row[1] * {{ vdd }}
  let b = row[2] * {{ vdd }}
  let t1 = row[5]
  let t2 = row[6]
  let t3 = row[7]
  let t4 = row[8]
  let t5 = row[9]
  alter @vd[pwl] = [ 0 $&p {{ t_move }} $&p $&t1 $&a $&t2 $&a $&t3 $&b ]
  alter @vclk[pwl] = [ 0 0 {{ t_rise }} 0 {{ t_rise_end }} {{ vdd }} {{ t_fall }} {{ vdd }} {{ t_fall_end }} 0 $&t4 0 $&t5 {{ vdd }} ]

  * run it
  let t_stop = row[10]
  let t_max = row[11]
  tran $&t_max $&t_stop 0 $&t_max

  * read Q before the edge and at the stop, CLK's second rise
  meas tran q_pre find v(q) at=$&t4
  let last = length(time) - 1
  let q_end = v(q)[last]
  meas tran t_clock when v(clk)={{ v_in_rise }} rise=2

  * read D's own edge
  set offset_text = "none"
  if row[4]
    if b gt a
      meas tran t_data when v(d)={{ v_in_rise }} rise=1 td=$&t1
    else
      meas tran t_data when v(d)={{ v_in_fall }} fall=1 td=$&t1
    end
    let offset = t_data - t_clock
    set offset_text = "$&offset"
  end

  * time Q where it starts on the stored side of its threshold and ends on the captured side
  let up = row[3]
  let q_th = {{ v_out_fall }} + up * ({{ v_out_rise }} - {{ v_out_fall }})
  let toward = 2 * up - 1
  let moved = ((q_pre - q_th) * toward lt 0) and ((q_end - q_th) * toward gt 0)
  set clock_to_q_text = "none"
  if moved
    if up
      meas tran t_q when v(q)=$&q_th rise=1 td=$&t4
    else
      meas tran t_q when v(q)=$&q_th fall=1 td=$&t4
    end
    let clock_to_q = t_q - t_clock
    set clock_to_q_text = "$&clock_to_q"
  end
  echo "RESULT block=constraint run=$run q_pre=$&q_pre q_end=$&q_end offset=$offset_text clock_to_q=$clock_to_q_text"
  destroy all
end
echo "RESULT end"
.endc
.end
