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
{% set diffusion = diffusion(device.w) %}
+ w='{{ number(device.w) }}' l='{{ number(device.l) }}' nf='1' ad='{{ number(diffusion.ad) }}' As='{{ number(diffusion.as) }}' pd='{{ number(diffusion.pd) }}' ps='{{ number(diffusion.ps) }}' nrd='{{ number(diffusion.nrd) }}' nrs='{{ number(diffusion.nrs) }}' sa='0' sb='0' sd='0' mult='1' m='1' 
{% endif %}
{% endfor %}

.ENDS

