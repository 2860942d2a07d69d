{% macro bisect(name, source, low, high, steps, analysis, probe, level) -%}
* BISECTION OF {{ name | upper }}
* The input is halved {{ steps }} times between {{ low }} and {{ high }}; a run
* whose peak {{ probe }} passes {{ level }} counts as a firing. Its vectors
* live in the const plot, which every later analysis still sees.
setplot const
let low = {{ low }}
let high = {{ high }}
let count = 0
while count < {{ steps }}
  let middle = (low + high) / 2
  alter {{ source }} dc = $&middle
  {{ analysis }}
  meas tran peak max {{ probe }}
  echo "probe {{ name }} $&middle $&peak"
  if peak > {{ level }}
    let high = middle
  else
    let low = middle
  end
  destroy
  let count = count + 1
end
echo "{{ name }}_low = $&low"
echo "{{ name }}_high = $&high"
{%- endmacro %}
