{#- columns and control fragments of the strike bench -#}
{%- import "measure.j2" as measure %}
{%- import "column.j2" as deck %}

{% macro column(column, group, lines, rows, full) -%}
{%- set c = column.name %}
{%- set level = "vdd" if column.others == 1 else "0" %}
* {{ c }}: {{ column.case.describe() }}, {{ column.end }} end of the boost window
Xprecharge_{{ c }} bl_{{ c }} {{ lines.preb }} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xdriver0_{{ c }} bl_{{ c }} {{ lines.wd0 }} 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Xdriver1_{{ c }} bl_{{ c }} {{ lines.wd1b }} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
X{{ c }}_0 bl_{{ c }} wl0_{{ group }} wlb0_{{ group }} {{ lines.rf }} {{ lines.rfb }} wct_{{ group }} vdd 0 hard11t
{%- if full %}
X{{ c }}_1 bl_{{ c }} wl1_{{ group }} wlb1_{{ group }} {{ lines.rf }} {{ lines.rfb }} wct_{{ group }} vdd 0 hard11t
{%- for row in range(2, rows) %}
X{{ c }}_{{ row }} bl_{{ c }} 0 vdd {{ lines.rf }} {{ lines.rfb }} wct_{{ group }} vdd 0 hard11t
{%- endfor %}
{%- else %}
X{{ c }}_1 bl_{{ c }} wl1_{{ group }} wlb1_{{ group }} {{ level }} vdd 0 strike_access rows=1
X{{ c }}_rest bl_{{ c }} 0 vdd {{ level }} vdd 0 strike_access rows={{ rows - 2 }}
{%- endif %}
{{ source(c, "x" ~ c ~ "_0." ~ column.case.node, column.case.sign, column.t0) }}
{%- endmacro %}

{% macro source(name, node, sign, t0) -%}
{#- double exponential in (t - t0), positive into the node, through a 0 V source that measures it -#}
{%- set start = t0 | ns ~ 'e-9' %}
Bstrike_{{ name }} 0 strike_{{ name }} I={{ '{' }}{{ sign }}*q_strike/(tau_fall-tau_rise){{ '}' }}*(exp(-max(time-{{ start }},0)/{{ '{' }}tau_fall{{ '}' }})-exp(-max(time-{{ start }},0)/{{ '{' }}tau_rise{{ '}' }}))
Vstrike_{{ name }} strike_{{ name }} {{ node }} 0
{%- endmacro %}

{% macro ic(cell, value) -%}
{%- if value == 1 %}
.ic v({{ cell }}.d)={vdd} v({{ cell }}.db)=0 v({{ cell }}.a1)=0 v({{ cell }}.a2)=0
{%- else %}
.ic v({{ cell }}.d)=0 v({{ cell }}.db)={vdd} v({{ cell }}.a1)={vdd} v({{ cell }}.a2)={vdd}
{%- endif %}
{%- endmacro %}

{% macro starts(column, rows, full) -%}
{{ ic("x" ~ column.name ~ "_0", column.start) }}
{%- if full %}
{%- for row in range(1, rows) %}
{{ ic("x" ~ column.name ~ "_" ~ row, column.others) }}
{%- endfor %}
{%- endif %}
{%- endmacro %}

{% macro totals(ends) -%}
{%- for end in ends %}
let flips_{{ end }} = 0
let restore_pct_{{ end }} = 0
{%- endfor %}
let restore_pct_late = 0
let excursion_v = 0
let excursion_ns = 0
let charge_error_pct = 0
let hold_compare_mv = 0
let held_cases = 0
let margin_held_mv = 1e9
let margin_lost_mv = 1e9
{%- endmacro %}

{% macro names(ends) -%}
{%- set found = [] %}
{%- for end in ends %}{% do found.extend(["flips_" ~ end, "restore_pct_" ~ end]) %}{% endfor %}
{%- do found.extend(["restore_pct_late", "excursion_v", "excursion_ns", "charge_error_pct", "hold_compare_mv",
                    "held_cases", "margin_held_mv", "margin_lost_mv"]) %}
{{- found | join(" ") }}
{%- endmacro %}

{% macro carry(ends) -%}
{%- for name in names(ends).split(" ") %}
set carried_{{ name }} = "$&{{ name }}"
{%- endfor %}
{%- endmacro %}

{% macro restore_totals(ends) -%}
{%- for name in names(ends).split(" ") %}
let {{ name }} = $carried_{{ name }}
{%- endfor %}
{%- endmacro %}

{% macro greater(result, value) -%}
if {{ value }} gt {{ result }}
  let {{ result }} = {{ value }}
end
{%- endmacro %}

{% macro lesser(result, value) -%}
if {{ value }} lt {{ result }}
  let {{ result }} = {{ value }}
end
{%- endmacro %}

{% macro case(column, group, stop) -%}
{#- the flip 3 ns after the read's wordline falls, the restore error at its rise, the charge
    delivered in 3 ns, how far and how long the struck node goes beyond its rail, and how close
    d comes to VDD/2 from the strike to the flip check -#}
{%- set c = column.name %}
{%- set cell = "x" ~ c ~ "_0" %}
{%- set t0 = column.t0 | ns %}
* {{ c }}: {{ column.case.describe() }}, {{ column.end }} end
{{ measure.stored(c ~ "_kept", cell, column.case.state, group ~ "_check") }}
let {{ c }}_flip = 1 - {{ c }}_kept
let flips_{{ column.end }} = flips_{{ column.end }} + {{ c }}_flip
meas tran {{ c }}_a1 find v({{ cell }}.a1) at=$&{{ group }}_rise
meas tran {{ c }}_a2 find v({{ cell }}.a2) at=$&{{ group }}_rise
let {{ c }}_rail = {{ "vdd_level" if column.case.state == 0 else "0" }}
let {{ c }}_e1 = abs({{ c }}_a1 - {{ c }}_rail)
let {{ c }}_e2 = abs({{ c }}_a2 - {{ c }}_rail)
let {{ c }}_restore = 100 * ({{ c }}_e1 * ({{ c }}_e1 ge {{ c }}_e2) + {{ c }}_e2 * ({{ c }}_e2 gt {{ c }}_e1)) / vdd_level
{{ greater("restore_pct_" ~ column.end if column.case.restored else "restore_pct_late", c ~ "_restore") }}
meas tran {{ c }}_q integ i(vstrike_{{ c }}) from={{ t0 }}n to={{ (column.t0 + 3.0) | ns }}n
let {{ c }}_charge = 100 * abs(abs({{ c }}_q) / q_level - 1)
{{ greater("charge_error_pct", c ~ "_charge") }}
{%- if column.case.sign > 0 %}
let {{ c }}_beyond = v({{ cell }}.{{ column.case.node }}) - vdd_level
{%- else %}
let {{ c }}_beyond = 0 - v({{ cell }}.{{ column.case.node }})
{%- endif %}
meas tran {{ c }}_peak max {{ c }}_beyond from={{ t0 }}n to={{ stop | ns }}n
let {{ c }}_out = {{ c }}_beyond gt 0
meas tran {{ c }}_out_s integ {{ c }}_out from={{ t0 }}n to={{ stop | ns }}n
let {{ c }}_out_ns = {{ c }}_out_s * 1e9
{{ greater("excursion_v", c ~ "_peak") }}
{{ greater("excursion_ns", c ~ "_out_ns") }}
{%- set far, near = ("max", "min") if column.case.state == 0 else ("min", "max") %}
meas tran {{ c }}_d_far {{ far }} v({{ cell }}.d) from={{ t0 }}n to=$&{{ group }}_check
meas tran {{ c }}_db_far {{ near }} v({{ cell }}.db) from={{ t0 }}n to=$&{{ group }}_check
{%- if column.case.state == 0 %}
let {{ c }}_margin = (half - {{ c }}_d_far) * 1000
let {{ c }}_db_margin = ({{ c }}_db_far - half) * 1000
{%- else %}
let {{ c }}_margin = ({{ c }}_d_far - half) * 1000
let {{ c }}_db_margin = (half - {{ c }}_db_far) * 1000
{%- endif %}
if {{ c }}_flip eq 0
  let held_cases = held_cases + 1
  {{ lesser("margin_held_mv", c ~ "_margin") | indent(2) }}
else
  {{ lesser("margin_lost_mv", c ~ "_margin") | indent(2) }}
  {{ lesser("margin_lost_mv", c ~ "_db_margin") | indent(2) }}
end
echo "case {{ c }} {{ column.case.name }} {{ column.end }} flip $&{{ c }}_flip restore $&{{ c }}_restore charge $&{{ c }}_charge beyond $&{{ c }}_peak for $&{{ c }}_out_ns margin $&{{ c }}_margin"
{%- if column.aliases is defined %}
{%- for alias in column.aliases %}
* {{ c }} also decides {{ alias.name }}, whose stimuli are the same
let flips_{{ column.end }} = flips_{{ column.end }} + {{ c }}_flip
let held_cases = held_cases + 1 - {{ c }}_flip
echo "case {{ c }} {{ alias.name }} {{ column.end }} flip $&{{ c }}_flip restore $&{{ c }}_restore charge $&{{ c }}_charge beyond $&{{ c }}_peak for $&{{ c }}_out_ns margin $&{{ c }}_margin"
{%- endfor %}
{%- endif %}
{%- endmacro %}

{% macro report(ends) -%}
* both ends of the boost window are run, and the rows read the worse
let flips = 0
let restore_pct = 0
{%- for end in ends %}
{{ greater("flips", "flips_" ~ end) }}
{{ greater("restore_pct", "restore_pct_" ~ end) }}
{%- endfor %}
echo "flips = $&flips"
{%- for end in ends %}
echo "flips_{{ end }} = $&flips_{{ end }}"
{%- endfor %}
echo "restore_pct = $&restore_pct"
{%- for end in ends %}
echo "restore_pct_{{ end }} = $&restore_pct_{{ end }}"
{%- endfor %}
echo "restore_pct_late = $&restore_pct_late"
echo "excursion_v = $&excursion_v"
echo "excursion_ns = $&excursion_ns"
echo "charge_error_pct = $&charge_error_pct"
echo "hold_compare_mv = $&hold_compare_mv"
* the least margin of d over the cases that held. When every case flipped it is the least signed
* distance of d or db over all of them instead, which is negative and so never reads as a held
* margin. db counts there because a cell can flip through db alone with d still on its side.
if held_cases gt 0
  let margin_mv = margin_held_mv
else
  let margin_mv = margin_lost_mv
end
echo "margin_mv = $&margin_mv"
* the totals behind the margin, from which virsel.strikerun merges the figures of the two decks
echo "held_cases = $&held_cases"
echo "margin_held_mv = $&margin_held_mv"
echo "margin_lost_mv = $&margin_lost_mv"
{%- endmacro %}


{% macro head(window, load, diffusion) -%}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../signoff/hard11t.spice

.param vdd=1.2{% for end, levels in window.items() %} vpp_{{ end }}={{ levels.vpp }} vnn_{{ end }}={{ levels.vnn }}{% endfor %}

* kit-device buffer and inverter, repeated by the kit devices' own multiplier for each column they drive
.subckt strike_buffer in out vdd vss scale=1
XN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m={scale}
XP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={scale}
XN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m={scale}
XP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m={scale}
.ends strike_buffer

.subckt strike_inverter in out vdd vss scale=1
XN out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m={scale}
XP out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m={scale}
.ends strike_inverter
{{ deck.access("strike_access", load, diffusion) }}

* supply, and the strike charge as a level the control block can read
Vvdd vdd 0 {vdd}
Vq_strike q_strike_level 0 {q_strike}
{%- endmacro %}
