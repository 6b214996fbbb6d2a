* {{ cell }}, written by tumbleslew.netlist with jinja2
* 

.SUBCKT {{ cell }}
+ {{ ports | join(" ") }} 
* No parameters
{% for device in devices %}

{% if device.end0 is defined %}
x{{ device.name }}
+ {{ device.end0 }} {{ device.end1 }} {{ device.bulk }} 
+ {{ resistor_model(device.device, device.w) }}
+ l='{{ number(device.l) }}' mult='1' 
{% else %}
x{{ device.name }}
+ {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} 
+ {{ model(device.device) }}
+ w='{{ number(device.w) }}' l='{{ number(device.l) }}' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 
{% endif %}
{% endfor %}

.ENDS

