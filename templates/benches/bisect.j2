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

{% macro bisect_rises(name, source, low, high, steps, analysis, probe, level, after, count) -%}
* BISECTION OF {{ name | upper }}
* The input is halved {{ steps }} times between {{ low }} and {{ high }}; a run
* in which {{ probe }} rises through {{ level }} at least {{ count }} times after
* {{ after }} s still resets, so the limit lies above it.
setplot const
let low = {{ low }}
let high = {{ high }}
let count = 0
while count < {{ steps }}
  let middle = (low + high) / 2
  alter {{ source }} dc = $&middle
  {{ analysis }}
  let late = {{ probe }} gt {{ level }} and time gt {{ after }}
  let n = length(late)
  let edges = late[1,n-1] - late[0,n-2]
  let rises = mean(edges gt 0) * (n - 1)
  echo "probe {{ name }} $&middle $&rises"
  if rises >= {{ count }}
    let low = middle
  else
    let high = middle
  end
  destroy
  let count = count + 1
end
echo "{{ name }}_low = $&low"
echo "{{ name }}_high = $&high"
{%- endmacro %}
