{% macro zero_switch(level) -%}
Vpre pre 0 pulse({{ level }} 0 0 1n 1n 1 2)
Spre vmem 0 pre 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e14
{%- endmacro %}
