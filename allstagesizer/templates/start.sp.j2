* rect bench start values
{% for line in header %}
* {{ line }}
{% endfor %}

* Conditions of the specification
{% for index, (pin_dbm, rload) in conditions %}
.param start_{{ index }}={{ '{' }}{{ condition_test(pin_dbm, rload) }}{{ '}' }}
{% endfor %}

* Other conditions scale the first row, Vp with sqrt(P) and the nodes with
* sqrt(P RLoad), the nodes no higher than the largest stored Vout
.param start_scale={min(sqrt(pow(10, pin_dbm/10)*rload/{{ '%g' % scale_first }}), {{ '%.6g' % scale_most }})}

* Start amplitude and pre-charge
{% for name, choice in params %}
.param {{ name }}_start={{ '{' }}{{ choice }}{{ '}' }}
{% endfor %}
{% if entries %}

* Entries of each corner, which the bench takes before the rows above. A corner is known
* by the kit's {{ corner_key }} in its MOS section and by its temperature.
.csparam start_key={{ '{' }}{{ corner_key }}{{ '}' }}
.control
set start_width = {{ width }}
* corner: {{ corner_key }}, temperature, pin_dbm, rload, {{ names | join(', ') }}
compose start_entries values
{% for values in entries %}
+ {% for value in values %}{{ value | entry }}{{ ' ' if not loop.last }}{% endfor %}

{% endfor %}
.endc
{% endif %}
