{#- deck parts shared by the benches -#}

{% macro header(vdd) -%}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../signoff/hard11t.spice

* VPP and VNN at the low ends of the boost window, its guaranteed worst levels
.param vdd=1.2 vpp=2.4 vnn=-1.5
{%- endmacro %}

{% macro buffer() -%}
* non-inverting buffer of two kit inverters
.subckt bench_buffer in out vdd vss
XN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends bench_buffer
{%- endmacro %}

{% macro rows_and_supply(wordline) -%}
* supply
Vvdd vdd 0 {vdd}

* row 0 is accessed, rows 1 to 15 hold
Vwl_in wl_in 0 PWL({{ wordline.spice() }})
Xwl_buffer wl_in wl0 vdd 0 bench_buffer
Xwlb_inverter_n wlb0 wl0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Xwlb_inverter_p wlb0 wl0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
{%- endmacro %}

{% macro access(name, load, diffusion) -%}
{%- set m1 = load.M1 %}
{%- set m2 = load.M2 %}
* access devices of untouched cells, as many rows as given in one pair of devices with the junctions
* of that many single devices
.subckt {{ name }} bl wl wlb level vdd vss rows=1
XM1 bl wl level vss {{ m1.type }} w={rows*{{ m1.w }}e-6} l={{ m1.l }}u ng=1
+ as={rows*{{ m1.w }}e-6*{{ diffusion }}e-6} ad={rows*{{ m1.w }}e-6*{{ diffusion }}e-6}
+ ps={rows*2*({{ m1.w }}e-6+{{ diffusion }}e-6)} pd={rows*2*({{ m1.w }}e-6+{{ diffusion }}e-6)}
XM2 bl wlb level vdd {{ m2.type }} w={rows*{{ m2.w }}e-6} l={{ m2.l }}u ng=1
+ as={rows*{{ m2.w }}e-6*{{ diffusion }}e-6} ad={rows*{{ m2.w }}e-6*{{ diffusion }}e-6}
+ ps={rows*2*({{ m2.w }}e-6+{{ diffusion }}e-6)} pd={rows*2*({{ m2.w }}e-6+{{ diffusion }}e-6)}
.ends {{ name }}
{%- endmacro %}

{% macro gates(prefix, loads, load) -%}
{%- for item, count in loads %}
{%- set device = load[item.device] %}
Xgates_{{ prefix }}{{ loop.index0 }} {{ item.channel }} {{ item.gate }} {{ item.channel }} {{ item.body }} {{ device.type }} w={{ '%g' % (item.rows * device.w) }}u l={{ device.l }}u ng=1{{ (' m=%d' % count) if count > 1 else '' }}
{%- endfor %}
{%- endmacro %}

{% macro column(name, wave, rows, start, others, full=true) -%}
{%- if full -%}
* column {{ name }}: row 0 starts at {{ start }} and rows 1 to {{ rows - 1 }} hold {{ others }}
{%- else -%}
* column {{ name }}, reduced: row 0 starts at {{ start }}, and rows 1 to {{ rows - 1 }} keep only their access
* devices, their cell side at {{ others }}, and their gates on the column lines (below)
{%- endif %}
Vwct_{{ name }}_in wct_{{ name }}_in 0 PWL({{ wave.wct.spice() }})
Xwct_{{ name }}_buffer wct_{{ name }}_in wct_{{ name }} vdd 0 bench_buffer
Vrf_{{ name }} rf_{{ name }} 0 PWL({{ wave.rf.spice() }})
Vrfb_{{ name }} rfb_{{ name }} 0 PWL({{ wave.rfb.spice() }})
Vpreb_{{ name }} preb_{{ name }} 0 PWL({{ wave.preb.spice() }})
Vwd0_{{ name }} wd0_{{ name }} 0 PWL({{ wave.wd0.spice() }})
Vwd1b_{{ name }} wd1b_{{ name }} 0 PWL({{ wave.wd1b.spice() }})
Xprecharge_{{ name }} bl_{{ name }} preb_{{ name }} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xdriver0_{{ name }} bl_{{ name }} wd0_{{ name }} 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Xdriver1_{{ name }} bl_{{ name }} wd1b_{{ name }} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
X{{ name }}_0 bl_{{ name }} wl0 wlb0 rf_{{ name }} rfb_{{ name }} wct_{{ name }} vdd 0 hard11t
{%- if full %}
{%- for row in range(1, rows) %}
X{{ name }}_{{ row }} bl_{{ name }} 0 vdd rf_{{ name }} rfb_{{ name }} wct_{{ name }} vdd 0 hard11t
{%- endfor %}
{%- else %}
X{{ name }}_rest bl_{{ name }} 0 vdd {{ "vdd" if others == 1 else "0" }} vdd 0 bench_access rows={{ rows - 1 }}
{%- endif %}
{%- endmacro %}

{% macro starts(name, rows, start, others, full=true) -%}
{%- for row in range(rows if full else 1) %}
{%- set value = start if row == 0 else others %}
{%- if value == 1 %}
.ic v(x{{ name }}_{{ row }}.d)={vdd} v(x{{ name }}_{{ row }}.db)=0 v(x{{ name }}_{{ row }}.a1)=0 v(x{{ name }}_{{ row }}.a2)=0
{%- else %}
.ic v(x{{ name }}_{{ row }}.d)=0 v(x{{ name }}_{{ row }}.db)={vdd} v(x{{ name }}_{{ row }}.a1)={vdd} v(x{{ name }}_{{ row }}.a2)={vdd}
{%- endif %}
{%- endfor %}
{%- endmacro %}
