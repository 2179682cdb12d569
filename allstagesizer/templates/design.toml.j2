# {{ rectifier.name }} sizes
{% for line in header %}
# {{ line }}
{% endfor %}

name = "{{ rectifier.name }}"
kit = "{{ rectifier.kit }}"
stages = {{ rectifier.stages }}

[diode]
finger_width_um = {{ number(rectifier.diode.finger_width_um) }}
length_um = {{ number(rectifier.diode.length_um) }}
fingers = {{ rectifier.diode.fingers }}
bodies = [{% for body in rectifier.bodies %}"{{ body }}"{{ ", " if not loop.last }}{% endfor %}]
{% for key in ("stage_capacitor", "storage_capacitor", "output_capacitor") %}
{% set capacitor = rectifier[key] %}

[{{ key }}]
width_um = {{ number(capacitor.width_um) }}
length_um = {{ number(capacitor.length_um) }}
units = {{ capacitor.units }}
{% endfor %}

[limiter]
form = "{{ rectifier.limiter.form }}"
{% if not rectifier.limiter.shunt %}
count = {{ rectifier.limiter.count }}
{% endif %}

[limiter.device]
finger_width_um = {{ number(rectifier.limiter.device.finger_width_um) }}
length_um = {{ number(rectifier.limiter.device.length_um) }}
fingers = {{ rectifier.limiter.device.fingers }}
{% if rectifier.limiter.shunt %}
{% for key in ("upper", "lower") %}
{% set resistor = rectifier.limiter[key] %}

[limiter.{{ key }}]
width_um = {{ number(resistor.width_um) }}
length_um = {{ number(resistor.length_um) }}
bends = {{ resistor.bends }}
{% endfor %}
{% endif %}
{% if rectifier.limiter.driven %}
{% for device_key, load_key in (("sense", "sense_load"), ("inverter", "inverter_load")) %}
{% set device = rectifier.limiter[device_key] %}
{% set resistor = rectifier.limiter[load_key] %}

[limiter.{{ device_key }}]
finger_width_um = {{ number(device.finger_width_um) }}
length_um = {{ number(device.length_um) }}
fingers = {{ device.fingers }}

[limiter.{{ load_key }}]
width_um = {{ number(resistor.width_um) }}
length_um = {{ number(resistor.length_um) }}
bends = {{ resistor.bends }}
{% endfor %}
{% endif %}
