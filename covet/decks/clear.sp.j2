* covet {{ kind }} {{ cell }} {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }}
.param {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}

VVPWR VPWR 0 {vdd}
VVGND VGND 0 0
VVPB VPB VPWR 0
VVNB VNB VGND 0

* clock: one capture of the data while the clear pin is high
V{{ clock }} {{ clock }} 0 PWL(0 0 {e0} 0 {e0+rf} {vdd} {f0} {vdd} {f0+rf} 0)

* data: 1 throughout
V{{ data }} {{ data }} VPWR 0

* clear pin: high through the capture, then falls at the tabled slew
V{{ related }} {{ related }} 0 PWL(0 {vdd} {e1} {vdd} {e1+rc} 0)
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
meas tran vpre_{{ case.name }} find v({{ output }}) at={{ case.first }}
meas tran vend_{{ case.name }} find v({{ output }}) at={{ case.end }}
meas tran tin_{{ case.name }} when v({{ related }})={{ input }} fall=1 td={{ case.first }}
meas tran fmid_{{ case.name }} when v({{ output }})={{ mid }} fall=1 td={{ case.first }}
meas tran fhigh_{{ case.name }} when v({{ output }})={{ high }} fall=1 td={{ case.first }}
meas tran flow_{{ case.name }} when v({{ output }})={{ low }} fall=1 td={{ case.first }}
{% endfor %}
.endc
.end
