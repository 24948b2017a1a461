* {{ title }}
* Written by ginkgo_pump.netlist from {{ source }}; edit the design, not this file.
{% for cell in cells %}
.subckt {{ cell.name }} {{ cell.ports | join(' ') }}
{% for device in cell.devices %}
{% if device.kind == 'mim' %}
X{{ device.name }} {{ device.net('top') }} {{ device.net('bottom') }} {{ device.model }} W={{ device.width }} L={{ device.length }} mult={{ device.count }} m={{ device.count }}
{% else %}
X{{ device.name }} {{ device.net('d') }} {{ device.net('g') }} {{ device.net('s') }} {{ device.net('b') }} {{ device.model }} W={{ device.width }} L={{ device.length }} nf=1
+ ad={{ '%.4g' % (device.width * 0.29) }} as={{ '%.4g' % (device.width * 0.29) }} pd={{ '%.4g' % (2 * (device.width + 0.29)) }} ps={{ '%.4g' % (2 * (device.width + 0.29)) }} mult={{ device.count }} m={{ device.count }}
{% endif %}
{% endfor %}
{% for instance in cell.instances %}
{{ instance.name }} {{ nets(instance) | join(' ') }} {{ instance.cell }}
{% endfor %}
.ends {{ cell.name }}
{% endfor %}
