* Capacitor array, written by {{ command }}
* {{ bits }}-bit {{ kind }} set ({{ source }}), {{ placement }} placement, {{ per_side }} units a side and {{ dummies }} dummies on VSS
* One {{ device }} per unit, top plate first
.subckt cdac {{ ports | join(" ") }}
{% for item in instances %}
{{ item.name }} {{ item.top }} {{ item.bottom }} {{ device }} w={{ w }} l={{ l }}
{% endfor %}
.ends cdac
