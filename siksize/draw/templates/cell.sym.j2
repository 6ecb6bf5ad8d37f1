v {xschem version={{ version }} file_version=1.2 {{ header }}
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 {{ -half_width }} {{ -half_height }} {{ half_width }} {{ -half_height }} {}
L 4 {{ half_width }} {{ -half_height }} {{ half_width }} {{ half_height }} {}
L 4 {{ half_width }} {{ half_height }} {{ -half_width }} {{ half_height }} {}
L 4 {{ -half_width }} {{ half_height }} {{ -half_width }} {{ -half_height }} {}
{% for pin in pins %}
L 7 {{ pin.x }} {{ pin.y }} {{ pin.edge[0] }} {{ pin.edge[1] }} {}
B 5 {{ pin.box | join(" ") }} {name={{ pin.name }} dir={{ pin.direction }}}
T { {{- pin.name }}} {{ pin.text[0] }} {{ pin.text[1] }} 0 {{ pin.text[2] }} 0.2 0.2 { {{- pin.text[3] }}}
{% endfor %}
T {@symname} 0 0 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} {{ half_width }} {{ -half_height - 20 }} 0 1 0.2 0.2 {}
