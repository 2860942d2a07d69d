{% macro zero_switch(level) -%}
Vpre pre 0 pulse({{ level }} 0 0 1n 1n 1 2)
Spre vmem 0 pre 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e14
{%- endmacro %}

{% macro start_check(nodes) -%}
* START CHECK
* No node of the cell rests more than {{ rail_limit }} V beyond a rail at a DC
* point. Where sign-off's options find an operating point of the reset stage
* there (a false point of dynamic gmin stepping, run runs/2026-12-27-lif-options),
* the transient solves it again by source stepping. The reading still refuses
* a run that starts or steps beyond the rails. The let line stops the run with
* an error where a node is missing, so the check never passes unread.
op
let start_nodes = {% for node in nodes %}v({{ node }}){{ " + " if not loop.last }}{% endfor %}
if {% for node in nodes %}v({{ node }}) gt v(vdd) + {{ rail_limit }} or v({{ node }}) lt -{{ rail_limit }}{{ " or " if not loop.last }}{% endfor %}
echo "start_check: the operating point lies beyond a rail; solved again by source stepping"
option gminsteps=0
end
{%- endmacro %}
