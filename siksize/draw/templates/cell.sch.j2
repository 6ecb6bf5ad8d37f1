v {xschem version={{ version }} file_version=1.2 {{ header }}
}
G {}
K {}
V {}
S {}
E {}
T { {{- cell }}} {{ left }} -260 0 0 0.6 0.6 {}
T {ports} {{ left }} -130 0 0 0.4 0.4 {}
{% for column in columns %}
T { {{- column.title }}} {{ column.x }} {{ column.y }} 0 0 0.4 0.4 {}
{% endfor %}
{% for pin in pins %}
C { {{- pin.kind }}.sym} {{ pin.x }} {{ pin.y }} 0 0 {name=p{{ pin.number }} lab={{ pin.name }} sim_pinnumber={{ pin.number }}}
{% endfor %}
{% for device in devices %}
C { {{- device.symbol }}} {{ device.x }} {{ device.y }} 0 0 {name={{ device.name }}
W={{ device.w }}
L={{ device.l }}
nf=1
mult={{ device.m }}
model={{ device.model }}
spiceprefix=X
}
{% for terminal in device.terminals %}
N {{ terminal.pin[0] }} {{ terminal.pin[1] }} {{ terminal.end[0] }} {{ terminal.end[1] }} {lab={{ terminal.net }}}
C {lab_pin.sym} {{ terminal.end[0] }} {{ terminal.end[1] }} 0 {{ terminal.flip }} {name={{ terminal.label }} sig_type=std_logic lab={{ terminal.net }}}
{% endfor %}
{% endfor %}
