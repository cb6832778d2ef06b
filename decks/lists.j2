{# ---------------------------------------------------------------------------- #}
{# lists.j2    A .control list that ngspice must read as written               #}
{# ---------------------------------------------------------------------------- #}
{#
  A word that ngspice can join to the word before it, as "-0" or "-0.3" after a
  number, shortens the list and moves every later value one place on, so the deck
  stops when the list it read holds another count than the words it was given.
  A trailing zero keeps a list of one word a vector, which ngspice can index.
#}
{% macro compose(name, words) %}
compose {{ name }} values {{ words | join(' ') }} 0
if length({{ name }}) <> {{ words | length + 1 }}
  echo "fatal: ngspice read list {{ name }} with other than {{ words | length + 1 }} values"
  quit
end
{%- endmacro %}
