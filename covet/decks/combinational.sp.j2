* covet combinational {{ cell }} {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }}
.param {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}

VVPWR VPWR 0 {vdd}
VVGND VGND 0 0
VVPB VPB VPWR 0
VVNB VNB VGND 0

* related pin: a settling rise and fall, then the measured rise and fall
V{{ related }} {{ related }} 0 PWL(0 0 {e0} 0 {e0+rc} {vdd} {f0} {vdd} {f0+rc} 0 {e1} 0 {e1+rc} {vdd} {f1} {vdd} {f1+rc} 0)
{% if tied %}

* other inputs: side level of the arc, else idle level of the cell
{% endif %}
{% for pin, rail in tied.items() %}
V{{ pin }} {{ pin }} {{ rail }} 0
{% endfor %}

X1 {{ ports | join(' ') }} {{ subckt }}
CLOAD {{ output }} 0 {cload}

.control
rusage all
{% for case in cases %}
{% for name, value in case.params.items() %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
tran {{ case.step }} {{ case.stop }}
meas tran vpre1_{{ case.name }} find v({{ output }}) at={{ case.first }}
meas tran vpre2_{{ case.name }} find v({{ output }}) at={{ case.second }}
meas tran vend_{{ case.name }} find v({{ output }}) at={{ case.end }}
meas tran rmid_{{ case.name }} when v({{ output }})={{ mid }} rise=1 td={{ case.first }}
meas tran rlow_{{ case.name }} when v({{ output }})={{ low }} rise=1 td={{ case.first }}
meas tran rhigh_{{ case.name }} when v({{ output }})={{ high }} rise=1 td={{ case.first }}
meas tran fmid_{{ case.name }} when v({{ output }})={{ mid }} fall=1 td={{ case.second }}
meas tran fhigh_{{ case.name }} when v({{ output }})={{ high }} fall=1 td={{ case.second }}
meas tran flow_{{ case.name }} when v({{ output }})={{ low }} fall=1 td={{ case.second }}
{% endfor %}
.endc
.end
