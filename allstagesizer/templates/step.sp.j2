* {{ rectifier.name }} limiter step bench, {{ title }}
* Written by benches/limiter_step.py for the design file {{ rectifier.design_file }}; do not edit.

.include {{ cell }}

XDUT rfin vout 0 {{ rectifier.name }}

* Start of every node that the run does not leave to the initial solution
.ic{% for node, value in starts %} v({{ node }})={{ '%.6g' % value }}{% endfor %}

.include {{ body }}

.control
set num_threads=1
run
write step.raw{% for vector in vectors %} {{ vector }}{% endfor %}

.endc

.end
