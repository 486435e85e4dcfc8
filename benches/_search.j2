* Set the trim sources to the code in vector code
{% for bit in range(4, -1, -1) %}
if floor(code / {{ 2 ** bit }}) % 2 = 1
  alter vtrim{{ bit }} dc = $vhigh
else
  alter vtrim{{ bit }} dc = 0
end
{% endfor %}
