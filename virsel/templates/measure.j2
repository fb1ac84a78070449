{#- ngspice control fragments shared by the benches; every vector name starts with the figure's prefix -#}

{% macro rise_after(result, signal, level, after, otherwise) -%}
{#- the first time after the time in after at which signal is above level: its rising
    crossing when it was below level at that time, else the first point above level, and
    otherwise when it never gets there, so the result always exists -#}
let {{ result }}_above = (time gt {{ after }}) & ({{ signal }} gt {{ level }})
let {{ result }} = vecmin({{ result }}_above * time + (1 - {{ result }}_above) * {{ otherwise }})
meas tran {{ result }}_from find {{ signal }} at=$&{{ after }}
if ({{ result }} lt {{ otherwise }}) & ({{ result }}_from lt {{ level }})
  meas tran {{ result }} when {{ signal }}=$&{{ level }} rise=1 from=$&{{ after }}
end
{%- endmacro %}

{% macro wordline(prefix, wl, start) -%}
meas tran {{ prefix }}_rise when v({{ wl }})=$&half rise=1 from={{ start }}n
meas tran {{ prefix }}_fall when v({{ wl }})=$&half fall=1 from=$&{{ prefix }}_rise
{%- endmacro %}

{% macro stored(prefix, cell, value, at) -%}
{#- 1 when the cell holds value at the time held in vector at -#}
meas tran {{ prefix }}_d find v({{ cell }}.d) at=$&{{ at }}
meas tran {{ prefix }}_db find v({{ cell }}.db) at=$&{{ at }}
{%- if value == 0 %}
let {{ prefix }} = ({{ prefix }}_d lt half) & ({{ prefix }}_db gt half)
{%- else %}
let {{ prefix }} = ({{ prefix }}_d gt half) & ({{ prefix }}_db lt half)
{%- endif %}
{%- endmacro %}

{% macro write_delay(prefix, cell, value, wl, wct, start, check) -%}
{#- wordline 50% rise to the crossing of d and db, or the wordline's high time when the
    cell did not start from the other value, did not cross, or did not hold the value
    at check ns after WCT's rise and after the wordline's fall -#}
{{ wordline(prefix, wl, start) }}
{{ rise_after(prefix ~ "_wct", "v(" ~ wct ~ ")", "half", prefix ~ "_rise", prefix ~ "_fall") }}
{%- if value == 0 %}
let {{ prefix }}_diff = v({{ cell }}.db) - v({{ cell }}.d)
{%- else %}
let {{ prefix }}_diff = v({{ cell }}.d) - v({{ cell }}.db)
{%- endif %}
meas tran {{ prefix }}_start find {{ prefix }}_diff at=$&{{ prefix }}_rise
let {{ prefix }}_new = (time gt {{ prefix }}_rise) & (time le {{ prefix }}_fall) & ({{ prefix }}_diff gt 0)
let {{ prefix }}_first = vecmin({{ prefix }}_new * time + (1 - {{ prefix }}_new) * {{ prefix }}_fall)
let {{ prefix }}_check_wct = {{ prefix }}_wct + {{ check }}e-9
let {{ prefix }}_check_wl = {{ prefix }}_fall + {{ check }}e-9
{{ stored(prefix ~ "_held_wct", cell, value, prefix ~ "_check_wct") }}
{{ stored(prefix ~ "_held_wl", cell, value, prefix ~ "_check_wl") }}
let {{ prefix }}_ps = ({{ prefix }}_fall - {{ prefix }}_rise) * 1e12
if ({{ prefix }}_start lt 0) & ({{ prefix }}_first lt {{ prefix }}_fall) & {{ prefix }}_held_wct & {{ prefix }}_held_wl
  meas tran {{ prefix }}_cross when {{ prefix }}_diff=0 rise=1 from=$&{{ prefix }}_rise
  let {{ prefix }}_ps = ({{ prefix }}_cross - {{ prefix }}_rise) * 1e12
end
{%- endmacro %}

{% macro bitline_at(prefix, bl, wl, start, sample) -%}
{#- bitline level sample ns after the wordline's 50% rise -#}
{{ wordline(prefix, wl, start) }}
let {{ prefix }}_sample = {{ prefix }}_rise + {{ sample }}e-9
meas tran {{ prefix }}_v find v({{ bl }}) at=$&{{ prefix }}_sample
{%- endmacro %}

{% macro least(result, first, second) -%}
let {{ result }} = {{ first }}
if {{ second }} lt {{ result }}
  let {{ result }} = {{ second }}
end
{%- endmacro %}

{% macro greatest(result, first, second) -%}
let {{ result }} = {{ first }}
if {{ second }} gt {{ result }}
  let {{ result }} = {{ second }}
end
{%- endmacro %}

{% macro count_lost(result, kept) -%}
{#- cells of the list kept whose flag says they no longer hold their data -#}
let {{ result }} = {{ kept | length }}{% for flag in kept %} - {{ flag }}{% endfor %}
{%- endmacro %}

{% macro refresh_before(prefix, wl, rf, start) -%}
{#- the refresh of a read or half-select as the bench drives it: RF 50% ahead of the
    wordline's 50% rise (lead), and the wordline at 90% to RF's fall through 90% (hold) -#}
let {{ prefix }}_level = vecmax(v({{ rf }}))
let {{ prefix }}_rf_half = {{ prefix }}_level / 2
let {{ prefix }}_rf_high = 0.9 * {{ prefix }}_level
let {{ prefix }}_wl_high = 0.9 * v(vdd)[0]
meas tran {{ prefix }}_rf_on when v({{ rf }})=$&{{ prefix }}_rf_half rise=1 from={{ start }}n
meas tran {{ prefix }}_wl_on when v({{ wl }})=$&half rise=1 from={{ start }}n
meas tran {{ prefix }}_wl_up when v({{ wl }})=$&{{ prefix }}_wl_high rise=1 from={{ start }}n
meas tran {{ prefix }}_rf_off when v({{ rf }})=$&{{ prefix }}_rf_high fall=1 from={{ start }}n
let {{ prefix }}_lead_ps = ({{ prefix }}_wl_on - {{ prefix }}_rf_on) * 1e12
let {{ prefix }}_hold_ps = ({{ prefix }}_rf_off - {{ prefix }}_wl_up) * 1e12
{%- endmacro %}

{% macro refresh_after_write(prefix, wl, rf, wct, start) -%}
{#- the written column's refresh: WCT 50% rise to RF 50% rise, RF at 90% to the wordline's
    50% fall, and that fall to RF's release through 90% -#}
let {{ prefix }}_level = vecmax(v({{ rf }}))
let {{ prefix }}_rf_half = {{ prefix }}_level / 2
let {{ prefix }}_rf_high = 0.9 * {{ prefix }}_level
let {{ prefix }}_start = {{ start }}e-9
meas tran {{ prefix }}_wl_rise when v({{ wl }})=$&half rise=1 from={{ start }}n
meas tran {{ prefix }}_wl_fall when v({{ wl }})=$&half fall=1 from=$&{{ prefix }}_wl_rise
{{ rise_after(prefix ~ "_wct_up", "v(" ~ wct ~ ")", "half", prefix ~ "_wl_rise", prefix ~ "_wl_fall") }}
meas tran {{ prefix }}_rf_on when v({{ rf }})=$&{{ prefix }}_rf_half rise=1 from=$&{{ prefix }}_wct_up
meas tran {{ prefix }}_rf_up when v({{ rf }})=$&{{ prefix }}_rf_high rise=1 from=$&{{ prefix }}_wct_up
meas tran {{ prefix }}_wl_off when v({{ wl }})=$&half fall=1 from=$&{{ prefix }}_wct_up
meas tran {{ prefix }}_rf_off when v({{ rf }})=$&{{ prefix }}_rf_high fall=1 from=$&{{ prefix }}_rf_up
let {{ prefix }}_after_ps = ({{ prefix }}_rf_on - {{ prefix }}_wct_up) * 1e12
let {{ prefix }}_wl_ps = ({{ prefix }}_wl_off - {{ prefix }}_rf_up) * 1e12
let {{ prefix }}_release_ps = ({{ prefix }}_rf_off - {{ prefix }}_wl_off) * 1e12
{%- endmacro %}

{% macro unaccessed(result, columns, rows, at) -%}
{#- rows 1 up of every column, each checked against the data it started with -#}
{%- set kept = [] %}
{%- for column in columns %}
{%- for row in range(1, rows) %}
{%- set flag = result ~ "_" ~ column.name ~ "_" ~ row %}
{{ stored(flag, "x" ~ column.name ~ "_" ~ row, column.others, at) }}
{%- do kept.append(flag) %}
{%- endfor %}
{%- endfor %}
{{ count_lost(result, kept) }}
{%- endmacro %}
