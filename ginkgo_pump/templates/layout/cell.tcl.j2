# {{ plan.cell }} layout, drawn by Magic
# Written by ginkgo_pump.layout from {{ source }}; edit the design, not this file.

namespace eval ginkgo {}

# Devices, each in a cell of its own and centred on its origin
set ginkgo::devices {
{% for device in plan.placements %}
    {name {{ device.name }} cell {{ device.cell }} model {{ device.model }} parameters { {%- for key, value in device.parameters %}{{ key }} {{ value }}{% if not loop.last %} {% endif %}{% endfor -%} } x {{ um(device.x) }} y {{ um(device.y) }}}
{% endfor %}
}

# Refuse a size that the kit's generator would change, before anything is drawn
proc ginkgo::check {devices} {
    foreach device $devices {
        set model [dict get $device model]
        set asked [dict get $device parameters]
        set checked [sky130::${model}_check [dict merge [sky130::${model}_defaults] $asked]]
        dict for {key value} $asked {
            set kept [dict get $checked $key]
            if {abs([magic::spice2float $kept] - [magic::spice2float $value]) > 1e-6} {
                error "[dict get $device name]: the kit's $model generator would change $key from $value to $kept"
            }
        }
    }
}

# Draw every device with the kit's generator
proc ginkgo::draw_devices {devices} {
    foreach device $devices {
        set model [dict get $device model]
        set parameters [sky130::${model}_check [dict merge [sky130::${model}_defaults] [dict get $device parameters]]]
        load [dict get $device cell]
        box values 0 0 0 0
        sky130::${model}_draw $parameters
    }
}

proc ginkgo::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Place the devices and draw the wells and the routing
proc ginkgo::draw_cell {name devices} {
    load $name
    foreach device $devices {
        box values [dict get $device x]um [dict get $device y]um [dict get $device x]um [dict get $device y]um
        getcell [dict get $device cell] child 0 0
        identify [dict get $device name]
    }
{% for instance in plan.instances %}
    box values {{ um(instance.x) }}um {{ um(instance.y) }}um {{ um(instance.x) }}um {{ um(instance.y) }}um
    getcell {{ instance.cell }} child 0 0{% if instance.flip %} h{% endif %}

    identify {{ instance.name }}
{% endfor %}
{% for rect in plan.rects %}
    ginkgo::rect {{ rect.layer }} {{ um(rect.x0) }} {{ um(rect.y0) }} {{ um(rect.x1) }} {{ um(rect.y1) }}
{% endfor %}
}

# Label every port and probed net on its metal, as a port
proc ginkgo::label_cell {} {
{% set half = label_size // 2 %}
{% for label in plan.labels %}
    box values {{ um(label.x - half) }}um {{ um(label.y - half) }}um {{ um(label.x + half) }}um {{ um(label.y + half) }}um
    label {{ label.text }} c {{ label.layer }}
    port make
{% endfor %}
}

if {[catch {
    drc off
    ginkgo::check $ginkgo::devices
    ginkgo::draw_devices $ginkgo::devices
    ginkgo::draw_cell {{ plan.cell }} $ginkgo::devices
    ginkgo::label_cell
    writeall force {{ plan.cell }} {{ plan.placements | map(attribute='cell') | join(' ') }}
    gds write {{ gds }}
{% if lef %}
    lef write {{ lef }}
{% endif %}
} problem]} {
    puts "LAYOUT FAILED: $problem"
    quit -noprompt
}
puts "LAYOUT WRITTEN"
quit -noprompt
