{% macro firing_stage(mirror, m1, m4, m4_drain="nd", m5_drain="ndet", with_m1=True) -%}
{% for i in range(1, mirror.k + 1) -%}
XM3_{{ i }} nd nd vmem vmem sky130_fd_pr__pfet_01v8 w={{ mirror.w }} l={{ mirror.l }}
{% endfor -%}
XM2 ng nd vmem vmem sky130_fd_pr__pfet_01v8 w={{ mirror.w }} l={{ mirror.l }}
{% if with_m1 -%}
XM1 ng vss vmem vmem sky130_fd_pr__pfet_01v8 w={{ m1.w }} l={{ m1.l }}
{% endif -%}
XM4 {{ m4_drain }} ng vss vss sky130_fd_pr__nfet_01v8 w={{ m4.w }} l={{ m4.l }}
XM5 {{ m5_drain }} ng vss vss sky130_fd_pr__nfet_01v8 w={{ m4.w }} l={{ m4.l }}
{%- endmacro %}

{% macro source_resistor(rs, top="ng", bottom="vss", prefix="XR", inner="rs", substrate="vss") -%}
{% for i in range(1, rs.segments + 1) -%}
{{ prefix }}{{ i }} {{ top if i == 1 else "%s%d" % (inner, i - 1) }} {{ bottom if i == rs.segments else "%s%d" % (inner, i) }} {{ substrate }} sky130_fd_pr__res_xhigh_po_0p35 l={{ rs.l }}
{% endfor -%}
{%- endmacro %}

{% macro stage_subckt(name, mirror, m1, m4, rs, with_m1=True) -%}
.subckt {{ name }} vmem ng nd nd4 ngr vs ndet vss
{{ firing_stage(mirror, m1, m4, m4_drain="nd4", with_m1=with_m1) }}
{{ source_resistor(rs, top="ngr", bottom="vs") }}.ends {{ name }}
{%- endmacro %}

{% macro sheet_probe(rs, prefix) -%}
Vrs rsa 0 0.3
{{ source_resistor(rs, top="rsa", bottom="0", prefix=prefix, inner="rsc", substrate="0") }}
{%- endmacro %}

{% macro i2_unit(name, drain, bias, stack, supply="vdd") -%}
{% if stack == 1 -%}
X{{ name }} {{ drain }} ibias {{ supply }} {{ supply }} sky130_fd_pr__pfet_01v8 w={{ bias.w }} l={{ bias.l }}
{% else -%}
{% for j in range(1, stack + 1) -%}
X{{ name }}_{{ j }} {{ drain if j == 1 else name | lower ~ "_" ~ (j - 1) }} ibias {{ supply if j == stack else name | lower ~ "_" ~ j }} {{ supply }} sky130_fd_pr__pfet_01v8 w={{ bias.w }} l={{ bias.l }}
{% endfor -%}
{% endif -%}
{%- endmacro %}

{% macro bias_sources(bias, buffer, i2_stack=1) -%}
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w={{ bias.w }} l={{ bias.l }}
{% for i in range(1, bias.i2_units + 1) -%}
{{ i2_unit("MI2_" ~ i, "ndet", bias, i2_stack) }}
{%- endfor -%}
{% for i in range(1, bias.hysteresis_units + 1) -%}
XMI3_{{ i }} nh ibias vdd vdd sky130_fd_pr__pfet_01v8 w={{ bias.w }} l={{ bias.l }}
{% endfor -%}
{% if bias.hysteresis_units %}XMSW ndet n1 nh vdd sky130_fd_pr__pfet_01v8 w={{ buffer.switch_w }} l={{ buffer.l }}
{% endif -%}
{%- endmacro %}

{% macro output_buffer(bias, buffer) -%}
{% for i in range(1, bias.starve_units + 1) -%}
XMIS_{{ i }} ns ibias vdd vdd sky130_fd_pr__pfet_01v8 w={{ bias.w }} l={{ bias.l }}
{% endfor -%}
XMP1 n1 ndet ns vdd sky130_fd_pr__pfet_01v8 w={{ buffer.n1_wp }} l={{ buffer.l }}
XMN1 n1 ndet vss vss sky130_fd_pr__nfet_01v8 w={{ buffer.n1_wn }} l={{ buffer.l }}
XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={{ buffer.n2_wp }} l={{ buffer.l }}
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w={{ buffer.n2_wn }} l={{ buffer.l }}
XMP3 out n2 vdd vdd sky130_fd_pr__pfet_01v8 w={{ buffer.out_wp }} l={{ buffer.l }}
XMN3 out n2 vss vss sky130_fd_pr__nfet_01v8 w={{ buffer.out_wn }} l={{ buffer.l }}
{%- endmacro %}

{% macro reset_stage(stage, bias) -%}
XMS nsense nd vmem vmem sky130_fd_pr__pfet_01v8 w={{ stage.sense_w }} l={{ stage.sense_l }}
XMSD nsense nsense vss vss sky130_fd_pr__nfet_01v8 w={{ stage.diode_w }} l={{ stage.diode_l }}
XMSH nreset nsense vss vss sky130_fd_pr__nfet_01v8 w={{ stage.hold_w }} l={{ stage.hold_l }}
XMCS ncharge n2 vdd vdd sky130_fd_pr__pfet_01v8 w={{ stage.switch_w }} l={{ stage.switch_l }}
{% for i in range(1, stage.charge_units + 1) -%}
XMC_{{ i }} nreset ibias ncharge vdd sky130_fd_pr__pfet_01v8 w={{ bias.w }} l={{ bias.l }}
{% endfor -%}
XMCL nreset n2 vss vss sky130_fd_pr__nfet_01v8 w={{ stage.clear_w }} l={{ stage.clear_l }}
XMR ng nreset vss vss sky130_fd_pr__nfet_01v8 w={{ stage.reset_w }} l={{ stage.reset_l }}
{%- endmacro %}

{% macro source_level(stage) -%}
{% for i in range(1, stage.vs_units + 1) -%}
XMVS_{{ i }} vs vs vss vss sky130_fd_pr__nfet_01v8 w={{ stage.vs_w }} l={{ stage.vs_l }}
{% endfor -%}
{%- endmacro %}
